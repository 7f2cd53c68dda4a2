* Texora core start-up

.subckt tx_startup VDD VSS vg va vq8 ib_start

* reference, a fraction of ib_start
XMN1 ib_start ib_start VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.7p ad=2.7p ps=17u pd=17u      ; W/L 2 takes the whole leg below 0.3 V, so XM6 stays saturated
XMN2 flag ib_start VSS VSS sg13_lv_nmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u   ; about 1/42 of ib_start, 33 nA at typical

* PTAT sense, one Q8 unit
XQS ptat vq8 VSS VSS npn13G2 Nx=1 selft=0                                                       ; shares VBE with Q8, 67 nA at typical, twice XMN2
XMP1 ptat ptat VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; diode holds the QS collector near 0.6 V, so QS never saturates
XMP2 flag ptat VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; 1:1 copy of QS against XMN2

* Hold flag low at power-up. Only leakage drives flag while the core is off,
* so this cap must outweigh the gate and junction caps that tie flag to VDD.
XCF flag VSS cap_cmim w=10u l=10u                                                               ; 150 fF against about 10 fF to VDD

* sense inverter
XMPI kick flag VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; small gate, little coupling of flag to VDD
XMNI kick flag VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; as XMPI

* injector into va and its cut-off switch
XMI inject VSS VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u        ; 1.3 uA at typical; a gate on flag coupled flag to VDD
XMS inject kick va VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; off with VGS at -va, so it leaks far below 1 pA

* wire loads
XCP1 ptat VSS cparasitic c=2f
XCP2 flag VSS cparasitic c=3f
XCP3 kick VSS cparasitic c=2f
XCP4 inject VSS cparasitic c=2f
XCP5 ib_start VSS cparasitic c=3f
.ends tx_startup
