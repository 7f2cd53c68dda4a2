* Texora core start-up

.subckt tx_startup VDD VSS vg va ib_start flag kick late

* reference, a fraction of ib_start
XMN1 ib_start ib_start VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.7p ad=2.7p ps=17u pd=17u      ; W/L 2 takes the whole leg below 0.3 V, so XM6 stays saturated
XMN2 flag ib_start VSS VSS sg13_lv_nmos w=0.8u l=4u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u     ; a tenth of ib_start, 0.14 uA at typical: release near a quarter of Q1's settled current

* PTAT sense, one Q1 unit
* Q1 carries the PTAT current once the core runs and nothing in the resistive state. It
* is sensed rather than Q8, whose node lags the legs behind the trim switches' capacitance.
XQS ptat va VSS VSS npn13G2 Nx=1 selft=0                                                        ; shares VBE with Q1, 0.53 uA at typical
XMP1 ptat ptat VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=9u pd=9u              ; wide diode: low VSG keeps the QS collector above its base at slow_cold
XMP2 flag ptat VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=9u pd=9u              ; 1:1 copy of QS against XMN2

* Hysteresis: once kick has fallen, another quarter of QS's copy joins the pull-up on
* flag. Flag then cannot chatter at its threshold while the supply rises slowly, and it
* still falls if the core's current goes.
XMP3 hysteresis ptat VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u     ; a quarter of XMP2
XMP4 flag kick hysteresis VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; on while kick is low

* Hold flag low at power-up. Only leakage drives flag while the core is off,
* so this cap must outweigh the gate and junction caps that tie flag to VDD.
XCF flag VSS cap_cmim w=8u l=8u                                                                 ; 96 fF against about 31 fF to VDD, the hold gates' included

* sense inverter
XMPI kick flag VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; small gate, little coupling of flag to VDD
XMNI kick flag VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; as XMPI

* second inverter with a high trip point: late falls after kick as flag rises, and rises
* first as flag falls, so the amplifier's sink is on whenever MP2 is
XMPL late flag VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u         ; strong pull-up
XMNL late flag VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; weak pull-down, trip point near 0.7 VDD

* pull-down on the mirror gates while kick is high
XMI inject VSS VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u        ; 1.3 uA at typical, on whatever state the core is in
XMS inject kick stack VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u      ; cut-off switch, two in series: the middle node lifts and turns the upper one harder off
XMS2 stack kick pull VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u        ; lower half of the switch
XMDP pull pull VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u           ; takes the injector current
XMPD1 vg pull pd1 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u          ; two in series take 1/8 of it from vg, slow enough for the sense to release before the legs overshoot
XMPD2 pd1 pull VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u


* Lag on va like R0's on vb. The trim switches hang about 3.6 pF on R0's nodes, so in a
* fast start vb trails va and the amplifier, once released, drives the legs past their
* settled current. An RC of about the same time constant on va keeps the two in step.
* The capacitor is placed on va and the resistor on VSS: a kit resistor whose other
* node has no DC path but a capacitor stops ngspice's operating point at -40 C.
XCLAG va lag cap_cmim w=35u l=35u                                                               ; 1.8 pF
XRLAG lag VSS VSS rhigh w=0.5u l=19u b=0                                                        ; 62 kohm at 27 C

* wire loads
XCP1 ptat VSS cparasitic c=2f
XCP2 flag VSS cparasitic c=3f
XCP3 kick VSS cparasitic c=2f
XCP9 late VSS cparasitic c=2f
XCP10 hysteresis VSS cparasitic c=1f
XCP4 inject VSS cparasitic c=2f
XCP6 pull VSS cparasitic c=2f
XCP7 stack VSS cparasitic c=1f
XCP5 ib_start VSS cparasitic c=3f
.ends tx_startup
