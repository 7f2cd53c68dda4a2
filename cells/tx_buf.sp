* Texora output buffer

.subckt tx_buf VDD VSS inp inn out ib_buf hold

* bias diode and mirrors, one unit each
XMB ib_buf ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit cell, long for mirror accuracy
XMT1 tail ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail, three units for 9 uA
XMT2 tail ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT3 tail ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 out ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; output sink, three units for 9 uA
XMS2 out ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3 out ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRS replica_tail ib_buf VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; replica tail, takes XMR and XMNC
XMN pb ib_buf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter unit into XMPB

* cascode bleeds
* Keep both cascodes on when the pair is steered to one side, as it is while hold is low.
* Otherwise yn rises 0.36 V, and on release XM1 must discharge XCN before the mirror
* answers: the output overshot by 45 % in buf_cl's release test. The bleeds are 1 um
* wide because at 2 um (l = 4 to 8 um) loop_dc's sweep stopped at 0.335 V at slow_cold.
XMBN yn ib_buf VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; an eighth of a unit, about 0.4 uA
XMBP yp ib_buf VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMBN, so the mirror stays balanced

* cascode gate bias
* The cascode gates sit a fixed step above a replica of the tail, so the pair keeps its
* VDS over process and temperature and the cascodes get the rest. Keep this bias off the
* top rail: yp would follow VDD there, and Cc turns that into an error current at x.
XMPB pb pb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode for XMPC1, XMPC2
XMPC1 vbn pb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; with XMPC2 1.5 uA into XMNC
XMPC2 vbn pb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC vbn vbn shift VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; cascode current density, so VGS cancels
XRSH shift replica_tail VSS rppd w=0.5u l=130u b=0 ; 66 kohm: with the replica's own offset, about 0.17 V across the pair
XMR VDD replica_gate replica_tail VSS sg13_lv_nmos w=13u l=1.5u ng=1 as=4.42p ad=4.42p ps=26.7u pd=26.7u ; pair current density at 1.5 uA

* replica gate filter
* The replica sees inp through a low-pass, so that an input step does not move the
* cascode gates and reach the output through Cc as an overshoot.
XRF inp replica_gate VSS rhigh w=0.5u l=37u b=0 ; 120 kohm, no DC current
XCF replica_gate VSS cap_cmim w=14u l=14u ; 0.3 pF

* input pair
XM1 yn inn tail VSS sg13_lv_nmos w=40u l=1.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; 60 um2 for offset, short for a fast pair at the edge of weak inversion
XM2 yp inp tail VSS sg13_lv_nmos w=40u l=1.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; matches XM1

* cascodes
XM1C dn vbn yn VSS sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u ; matches XM2C
XM2C x vbn yp VSS sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u ; weak inversion for gm of the current buffer and a low VDS,sat

* mirror load
XM3 dn dn VDD VDD sg13_lv_pmos w=45u l=1.5u ng=3 as=10.8p ad=10.8p ps=62.1u pd=62.1u ; wide for a low VSG at 85 C, 1.08 V, long for less flicker; fingers of 15 um, as the PMOS card bends above about 16 um
XM4 x dn VDD VDD sg13_lv_pmos w=45u l=1.5u ng=3 as=10.8p ad=10.8p ps=62.1u pd=62.1u ; matches XM3

* output stage
XM5 out x VDD VDD sg13_lv_pmos w=30u l=0.2u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u ; VSG matches XM3, so x sits at dn; short for low gate cap on x

* Hold the output stage off while the core's start-up acts (hold low). Unbiased during a
* supply ramp, x lags VDD and XM5 would pull VREF up to the rail before the core is up.
XMH x hold VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u ; off once flag is high

* compensation into the cascode source
* The bottom plate is placed on out, so its substrate cap lands on the load and not on yp.
XCC yp out cap_cmim w=52u l=52u ; 4.1 pF, open-loop unity gain near 5 MHz

* Give the mirror side's cascode source the same capacitance as the compensated side.
* Without it the mirror's share of the signal reaches x at full strength above the
* unity-gain frequency, the cascode must cancel it, and the loop gain stays flat near
* -6 dB up to 100 MHz: only 7.7 dB of gain margin into a light load.
XCN yn VSS cap_cmim w=52u l=52u ; 4.1 pF, matches XCC, so the loop gain keeps falling at 20 dB/decade

* Damp the output stage's local loop (x, out, XCC and the cascode). With a small load it
* resonates near 100 MHz and with 10 pF near 20 MHz, which set the gain margin. x
* turns resistive above about 2 MHz through this network.
XRD x xd VSS rppd w=0.5u l=90u b=0 ; 47 kohm, the best gain margin at 0.5 and 10 pF together (31 to 62 kohm tried)
XCD xd VDD cap_cmim w=36.5u l=36.5u ; 2 pF; bottom plate on VDD, as x follows VDD

* wire loads
XCp1 tail VSS cparasitic c=3f
XCp2 yn VSS cparasitic c=3f
XCp3 yp VSS cparasitic c=3f
XCp4 dn VSS cparasitic c=3f
XCp5 x VSS cparasitic c=3f
XCp6 pb VSS cparasitic c=2f
XCp7 vbn VSS cparasitic c=3f
XCp8 ib_buf VSS cparasitic c=3f
XCp9 out VSS cparasitic c=5f
XCp10 shift VSS cparasitic c=2f
XCp11 replica_tail VSS cparasitic c=2f
XCp12 replica_gate VSS cparasitic c=2f
XCp13 xd VSS cparasitic c=2f

.ends tx_buf
