* Texora error amplifier

.subckt tx_ota VDD VSS nd1 nd2 ntail vgo ib_ota

* bias diode and tail
XMB ib_ota ib_ota VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=9u pd=9u     ; takes the ib_ota leg
XMT ntail ib_ota VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u ; a quarter of the leg: low gm1 keeps the loop slow

* first stage load
XML1 nd1 nd1 VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=2.7p ad=2.7p ps=20u pd=20u   ; weak inversion: nd1 stays 0.2 V above the tail at slow_cold
XML2 nd2 nd1 VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=2.7p ad=2.7p ps=20u pd=20u   ; as ML1

* second stage
XMP2 vgo nd2 VDD VDD sg13_lv_pmos w=64u l=4u ng=8 as=11p ad=11p ps=80u pd=80u     ; near the loads' current density, for low systematic offset

* Resistive second-stage load. Its current falls with vgo, so a high-current
* state, where vb nears VDD and nd2 cannot fall below the tail, always lets
* MP2 win and pull vg back up; a mirrored sink would hold that state.
XRL vgo VSS VSS rhigh w=0.5u l=110u b=0                                       ; 300 kohm: 2.3 uA at vg = 0.7 V

* Miller compensation
XCC vgo ncc cap_cmim w=60u l=60u                                              ; 5.4 pF, with gm1 sets the loop's unity gain near 250 kHz
XRZ ncc nd2 VSS rhigh w=0.5u l=29.4u b=0                                       ; 80 kohm: zero near 1 MHz for phase lead; one device, as a chain with no DC current stalls the operating point

* wire loads
XCP1 nd1 VSS cparasitic c=5f
XCP2 nd2 VSS cparasitic c=5f
XCPO vgo VSS cparasitic c=10f
.ends tx_ota
