* Texora output buffer

.subckt tx_buf VDD VSS inp inn out ib_buf

* bias diode and mirrors
XMB ib_buf ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit cell, long for mirror accuracy
XMT tail ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 6 uA, pair plus cascode bias
XMS out ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 12 uA output sink sets gm of XM5
XMN pb ib_buf VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.5 uA for the cascode bias

* cascode gate bias
XMPB pb pb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode, long for rds of XMPC
XMPC vbn pb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 uA into XMNC
XMNC vbn vbn tail VSS sg13_lv_nmos w=1.2u l=4u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; sets pair VDS near 0.1 V at slow_cold

* input pair
XM1 yn inn tail VSS sg13_lv_nmos w=40u l=1.5u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; weak inversion, 60 um2 for offset
XM2 yp inp tail VSS sg13_lv_nmos w=40u l=1.5u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; matches XM1

* cascodes
XM1C dn vbn yn VSS sg13_lv_nmos w=16u l=0.5u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches XM2C
XM2C x vbn yp VSS sg13_lv_nmos w=16u l=0.5u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide for gm of the current buffer

* mirror load
XM3 dn dn VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; low VSG for headroom, small gate area keeps the mirror pole high
XM4 x dn VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches XM3

* output stage
XM5 out x VDD VDD sg13_lv_pmos w=20u l=0.3u ng=2 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; VSG under 0.5 V at slow_cold, short for low gate cap on x

* compensation into the cascode source
* The bottom plate is placed on out, so its substrate cap lands on the 10 pF node and not on yp.
XCC yp out cap_cmim w=45u l=45u ; about 3 pF, sets f_t near 4 MHz

* wire loads
XCp1 tail VSS cparasitic c=3f
XCp2 yn VSS cparasitic c=3f
XCp3 yp VSS cparasitic c=3f
XCp4 dn VSS cparasitic c=3f
XCp5 x VSS cparasitic c=3f
XCp6 pb VSS cparasitic c=2f
XCp7 vbn VSS cparasitic c=2f
XCp8 ib_buf VSS cparasitic c=2f
XCp9 out VSS cparasitic c=5f

.ends tx_buf
