* Texora error amplifier

.subckt tx_ota VDD VSS nd1 nd2 ntail vgo ib_ota hold kick late

* bias diode and tail
XMB ib_ota ib_ota VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=9u pd=9u     ; takes the ib_ota leg
XMT ntail ib_ota VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u ; a quarter of the leg: with the doubled pair's gate on va and vb, a higher gm1 cost the loop its gain margin

* first stage load
XML1 nd1 nd1 VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=2.7p ad=2.7p ps=20u pd=20u   ; 128 um2 against flicker; weak inversion keeps nd1 0.2 V above the tail at slow_cold
XML2 nd2 nd1 VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=2.7p ad=2.7p ps=20u pd=20u   ; as ML1

* second stage
XMP2 vgo nd2 mp2_source VDD sg13_lv_pmos w=32u l=2u ng=4 as=5.4p ad=5.4p ps=40u pd=40u     ; eight times a load's W/L: four times the tail current, for an output pole above the core's lag

* Sink copied from the va side's load through a replica of ML1. When the legs run away,
* vb climbs far above va and steers the whole tail to nd2, so the replica and the sink
* carry nothing and MP2 always pulls vg back up. The replicas are as long as ML1: their
* drains move with the supply, and a short replica let the sink current follow it.
XMR nsink nd1 VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=2.7p ad=2.7p ps=20u pd=20u  ; replica of ML1
XMD nsink nsink VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; sink diode, small gate keeps nsink fast
XMS sink_mid nsink VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=2.7p ad=2.7p ps=20u pd=20u  ; eight diodes, matches MP2 at balance

* Cascode the sink and hold its source still. Without the cascode the sink's output
* resistance ties vg to VSS as strongly as MP2 ties it to VDD, and the mirror gates no
* longer follow the supply. The cascode alone gains only about 20 in this kit, even at long
* L, and the supply ripple it let through to XMS's drain was half of the error the core loop
* had to reject at 10 kHz. XMG drives the cascode gate to keep sink_mid at its own VGS, which
* cuts that ripple about ten times.
XMSC vgo ncas sink_mid VSS sg13_lv_nmos w=16u l=0.5u ng=8 as=5.4p ad=5.4p ps=40u pd=40u  ; wide and short, low VDS,sat above XMS
XMR2 ncas nd1 VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=2.7p ad=2.7p ps=20u pd=20u  ; second replica of ML1, XMG's load
XMG ncas sink_mid VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u  ; sets sink_mid at 0.22 to 0.36 V, enough for XMS when hot and for XMSC at slow_cold

* Start-up hold: while the start-up acts (flag low, kick and late high), MP2's source switch is
* open, the sink's cascode is off and nd2 is tied to nd1. The second stage then neither
* sources nor sinks, whatever the mismatch of its mirrors, and the start-up's pull-down
* alone moves vg. nd2 waits at the working point that nd1 gives it, so MP2 and the sink
* take over at matched currents when the hold ends.
XMPS mp2_source late VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.4p ps=11u pd=11u   ; about 200 ohm when on, against MP2's 7 kohm
XMH1 nd2 hold nd1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u      ; ties nd2 to nd1
XMH2 ncas kick VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u      ; pulls the cascode gate below its threshold

* Slow the sink's release. The hold lets the sink go when kick falls and closes MP2's
* switch only when late falls, and in between the sink alone pulls vg down. Without
* this capacitor the cascode gate rose within 0.1 us and VREF peaked 50% above its final
* value in the 10 us start-up at tt.
XCNC ncas VSS cap_cmim w=18u l=18u                                             ; 0.5 pF

* Miller compensation
* The nulling zero sits near 450 kHz at 27 C, well below the output pole, so the loop
* keeps 78 degrees and 18 dB of gain margin or more at every corner and code. Past its
* unity gain the loop gain falls slowly and stays 15 dB or more below it up to the
* -180 degree crossing, near 2 to 3 MHz.
XCC vgo ncc cap_cmim w=99u l=99u                                              ; 14.7 pF
XRZ ncc nd2 VSS rhigh w=0.5u l=10u b=0                                         ; 30 kohm at 27 C

* wire loads
XCP1 nd1 VSS cparasitic c=5f
XCP2 nd2 VSS cparasitic c=5f
XCPO vgo VSS cparasitic c=10f
XCPS nsink VSS cparasitic c=3f
XCPM sink_mid VSS cparasitic c=3f
XCPC ncas VSS cparasitic c=3f
XCPP mp2_source VSS cparasitic c=3f
.ends tx_ota
