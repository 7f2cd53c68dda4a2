* Texora PMOS mirror

.subckt tx_mirror VDD VSS vg va vb vbg ib_ota ib_buf ib_start vtrim

* core legs M1 M2 M3
XM1 m1_drain vg m1_source VDD sg13_lv_pmos w=48u l=12u ng=6 as=8.1p ad=8.1p ps=60u pd=60u   ; 576 um2: M2 and M3 against M1 were the largest terms of the trimmed slope; W/L 4 keeps VDS,sat under 0.2 V
XM2 m2_drain vg m2_source VDD sg13_lv_pmos w=48u l=12u ng=6 as=8.1p ad=8.1p ps=60u pd=60u   ; as M1
XM3 m3_drain vg m3_source VDD sg13_lv_pmos w=48u l=12u ng=6 as=8.1p ad=8.1p ps=60u pd=60u   ; as M1

* Cascode all three legs from one gate, so their drains sit at the same voltage whatever
* va, vb and vbg do. M3 alone had a cascode whose gate followed va. Near 85 C vbg rises
* above va, that cascode left saturation, and M3's lower VDS gave it a larger output
* conductance than M1's. Its current then followed the supply more than M1's did, which
* cost up to 4 dB of supply rejection at code 31, where vbg is highest.
XMC1 va vcas m1_drain VDD sg13_lv_pmos w=16u l=1u ng=2 as=2.7p ad=2.7p ps=20u pd=20u   ; weak inversion for a low VDS,sat
XMC2 vb vcas m2_drain VDD sg13_lv_pmos w=16u l=1u ng=2 as=2.7p ad=2.7p ps=20u pd=20u   ; as XMC1
XMC3 vbg vcas m3_drain VDD sg13_lv_pmos w=16u l=1u ng=2 as=2.7p ad=2.7p ps=20u pd=20u  ; as XMC1

* bias legs
XM4 ib_ota vg m4_source VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17u pd=17u     ; W/L 4, one leg current
XM5 ib_buf vg m5_source VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17u pd=17u     ; W/L 4, one leg current
XM6 ib_start vg m6_source VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=9u pd=9u     ; W/L 2, half a leg
XM7 vtrim vg m7_source VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=9u pd=9u     ; W/L 2, half a leg; short, as its supply ripple only needs to stay 20 dB down

* Cascode gate, a fixed step below VDD: a quarter leg into a narrow diode. The legs then
* keep 0.16 to 0.28 V and the cascodes 0.12 to 0.5 V over the corners and codes.
XMB cas_bias vg mb_source VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u   ; W/L 1, a quarter leg
XMND cas_bias cas_bias VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u   ; takes the quarter leg
XMNS vcas cas_bias VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u   ; copies XMND
XMCB vcas vcas VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; W/L 1/8, about 0.75 V of VSG

* Source resistors, about 55 mV at every device's current. They cut the legs' noise
* at VREF to about a third, flicker and thermal alike, and slow the core loop by about
* 5 dB. Every device on vg takes the same drop, so the bias legs keep their ratio to M1.
XR1 VDD m1_source VSS rppd w=4u l=320u b=0                                      ; 21 kohm; four times the area of a 1u unit halves its mismatch
XR2 VDD m2_source VSS rppd w=4u l=320u b=0                                      ; as XR1
XR3 VDD m3_source VSS rppd w=4u l=320u b=0                                      ; as XR1
XR4 VDD m4_source VSS rppd w=1u l=80u b=0                                      ; 21 kohm, one leg current
XR5 VDD m5_source VSS rppd w=1u l=80u b=0                                      ; as XR4
XR6 VDD m6_source VSS rppd w=1u l=160u b=0                                     ; 41 kohm, half a leg
XR7 VDD m7_source VSS rppd w=1u l=160u b=0                                     ; as XR6
XRB VDD mb_source VSS rppd w=1u l=320u b=0                                     ; 82 kohm, a quarter leg

* wire loads
XCPG vg VDD cparasitic c=30f
XCPV vcas VDD cparasitic c=5f
XCPD1 m1_drain VSS cparasitic c=10f
XCPD2 m2_drain VSS cparasitic c=10f
XCPD3 m3_drain VSS cparasitic c=10f
.ends tx_mirror
