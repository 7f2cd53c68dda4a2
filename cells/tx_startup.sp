* Texora core start-up

.subckt tx_startup VDD VSS vg va ib_start flag kick late

* Release threshold, a fraction of ib_start
XMN1 ib_start ib_start VSS VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.9p ad=1.7p ps=14u pd=12u     ; W/L 2 in 1 um fingers takes the whole leg below 0.3 V, so XM6 stays saturated
XMN2 flag ib_start n2a VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u      ; three 1u/4u in series, 1/24 of ib_start: release once Q1 carries 8% of a leg
XMN2B n2a ib_start n2b VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u      ; as XMN2
XMN2C n2b ib_start VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u      ; as XMN2

* PTAT sense, one Q1 unit
XQS ptat va VSS VSS npn13G2 Nx=1 selft=0                                                        ; shares VBE with Q1, a quarter of its current
XMP1 ptat ptat VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=9u pd=9u              ; wide diode: low VSG keeps the QS collector above its base at slow_cold
XMP2 flag ptat VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=9u pd=9u              ; 1:1 copy of QS against XMN2

* Add a quarter of the QS copy to the pull-up on flag once kick has fallen, so flag does not
* chatter at its threshold on a slow ramp and still falls if the core's current goes.
XMP3 hysteresis ptat VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u     ; a quarter of XMP2
XMP4 flag kick hysteresis VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; on while kick is low
XCF flag VSS cap_cmim w=8u l=8u                                                                 ; 96 fF against about 31 fF to VDD, holds flag low while the supply rises

* Drive the hold in this order on release: late falls first (MP2 and the sink together),
* then kick (pull-down and diode off). Rising, kick comes first. The held start-up then
* overlaps the amplifier in both directions, and vg never sees MP2 or the sink alone.
XMPI kick flag VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; trip near 0.65 VDD
XMNI kick flag VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; weak pull-down
XMPL late flag VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; weak pull-up, trip near 0.3 VDD
XMNL late flag VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u         ; strong pull-down
XMPK kickb kick VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u         ; long: slow edges on vg's switches
XMNK kickb kick VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u         ; as XMPK

* Seed pull-down for the zero state. It fades once the replica's node passes an NMOS
* threshold, near half the legs' settled current, and also holds flag low meanwhile.
XMI seed VSS VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u          ; 1.2 uA at ss, -40 C, 1.08 V, on whatever state the core is in
XMDS seed seed VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; takes the seed
XMC seed rep VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.4p ad=1.4p ps=9u pd=9u                  ; steals the whole seed once rep is up
XMN3 flag seed VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; 1:1 of the seed on flag
XMPS1 vg kick spd VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u         ; switch, off once kick falls
XMPS2 spd seed VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; 1:1 of the seed from vg

* Replica of the va branch, half a leg. It copies the legs' source resistor and no cascode,
* since its drain sits at VBE as M1's does. Its nodes are small, so the servo below can
* be fast where va, loaded by the input pair, is not.
XMRL rep vg rep_s VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=9u pd=9u               ; XM6's size: half a leg
XRRS VDD rep_s VSS rppd w=1u l=160u b=0                                                         ; 41 kohm, as XR6
XRR rep VSS VSS rppd w=0.5u l=1480u b=0                                                         ; twice R1A, so the replica's npn take half of Q1's current
XQD1 rep rep VSS VSS npn13G2 Nx=1 selft=0                                                       ; two units at half Q1's current: Q1's density
XQD2 rep rep VSS VSS npn13G2 Nx=1 selft=0                                                       ; as XQD1
XQR dnode rep VSS VSS npn13G2 Nx=1 selft=0                                                      ; half the replica's npn current, subtracted at dnode

* Term proportional to the legs: a quarter leg into a VBE, so it starves with M1 on a low
* supply, copied at 0.3 into dnode. With XQR this holds the legs where Q1 carries about
* a quarter of a leg, below the settled share at every corner (0.27 to 0.52).
XMA ax vg ax_s VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u            ; XRB's leg: a quarter leg
XRA VDD ax_s VSS rppd w=1u l=320u b=0                                                           ; 82 kohm, as XRB
XQA ax ax VSS VSS npn13G2 Nx=1 selft=0                                                          ; drain at a VBE, like va
XQA2 pa ax VSS VSS npn13G2 Nx=1 selft=0                                                         ; 1:1 copy
XMPA pa pa VDD VDD sg13_lv_pmos w=3u l=4u ng=3 as=1p ad=1p ps=7u pd=7u                        ; three 1 um fingers against XMPA2's one
XMPA2 dnode pa VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u          ; a third, 0.34 with its larger VSD

* Pull-down on the mirror gates while kick is high
XMDD dnode dnode VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u        ; 1 um fingers, as XMPD's: the mirror runs in weak inversion
XMPD pd dnode VSS VSS sg13_lv_nmos w=25u l=4u ng=25 as=4.3p ad=4.3p ps=35u pd=35u             ; 12.5 times dnode, 17 with its larger VDS
XMS vg kick pds VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u             ; cut-off switch, two in series: the middle node lifts and turns the upper one harder off
XMS2 pds kick pd VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u            ; lower half of the switch

* Diode on vg while kick is high, half a leg. The legs then carry twice the pull-down's
* current at any supply, and on a slow ramp they cannot run past it while M1 and the
* replica are still short of headroom.
XMUS us kickb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u           ; switch, 1 um long for little leakage into vg when hot
XRU us ud VSS rppd w=1u l=160u b=0                                                              ; 41 kohm, as XR6
XMUD vg vg ud VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=9u pd=9u                   ; XM6's size

* Supply check. Released on a slow ramp before the supply can carry the settled legs, the
* amplifier wound up and VREF peaked 12 to 17% high at -40 C. A quarter leg into 0.1 V and
* a VBE stands for M1 and its cascode; while it carries less than XMZR, z holds flag low.
* It only blocks the release: once kick has fallen it is cut off.
XMZ zd vg zs VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u              ; a quarter leg
XRZS VDD zs VSS rppd w=1u l=320u b=0                                                            ; 82 kohm, as XRB
XRZH zd zq VSS rhigh w=0.5u l=52u b=0                                                           ; 170 kohm, about 0.1 V of extra headroom
XQZ zq zq VSS VSS npn13G2 Nx=1 selft=0                                                          ; the VBE
XQZ2 z zq VSS VSS npn13G2 Nx=1 selft=0                                                          ; 1:1 copy against XMZR
XMZR z vg zrs VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u             ; reference with headroom
XRZR VDD zrs VSS rppd w=1u l=400u b=0                                                           ; 103 kohm: 0.9 of XMZ's current when neither is starved
XMN4 flag z zb VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u             ; outweighs XMP2
XMN4S zb kick VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u         ; on while kick is high

* wire loads
XCP1 ptat VSS cparasitic c=2f
XCP2 flag VSS cparasitic c=3f
XCP3 kick VSS cparasitic c=2f
XCP9 late VSS cparasitic c=2f
XCP10 hysteresis VSS cparasitic c=1f
XCP4 seed VSS cparasitic c=2f
XCP5 ib_start VSS cparasitic c=3f
XCP6 pd VSS cparasitic c=2f
XCP7 dnode VSS cparasitic c=2f
XCP8 rep VSS cparasitic c=3f
XCP11 ax VSS cparasitic c=2f
XCP12 pa VSS cparasitic c=2f
XCP13 kickb VSS cparasitic c=1f
XCP14 spd VSS cparasitic c=1f
XCP15 us VSS cparasitic c=1f
XCP16 ud VSS cparasitic c=1f
XCP17 n2a VSS cparasitic c=1f
XCP18 n2b VSS cparasitic c=1f
XCP19 z VSS cparasitic c=2f
XCP20 zq VSS cparasitic c=1f
XCP21 zd VSS cparasitic c=1f
XCP22 zb VSS cparasitic c=1f
XCP25 pds VSS cparasitic c=1f
.ends tx_startup
