* Texora PMOS mirror

.subckt tx_mirror VDD vg va vb vbg ib_ota ib_buf ib_start

* core legs M1 M2 M3
XM1 va vg VDD VDD sg13_lv_pmos w=32u l=8u ng=4 as=5.4p ad=5.4p ps=40u pd=40u   ; 256 um2 for 0.3% matching, W/L 4 keeps VDS,sat under 0.2 V
XM2 vb vg VDD VDD sg13_lv_pmos w=32u l=8u ng=4 as=5.4p ad=5.4p ps=40u pd=40u   ; as M1
XM3 vbg vg VDD VDD sg13_lv_pmos w=32u l=8u ng=4 as=5.4p ad=5.4p ps=40u pd=40u  ; as M1

* bias legs
XM4 ib_ota vg VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17u pd=17u     ; W/L 4, one leg current
XM5 ib_buf vg VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17u pd=17u     ; W/L 4, one leg current
XM6 ib_start vg VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=9u pd=9u     ; W/L 2, half a leg

* wire loads
XCPG vg VDD cparasitic c=30f
.ends tx_mirror
