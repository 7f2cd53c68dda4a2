* Texora buffer loop margins at the load cload

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref fb vg vg t4 t3 t2 t1 t0 tx_ref

* double-injection probe between VREF and the buffer's feedback input
Vi fb vref DC 0 AC 0
Ii 0 fb DC 0 AC 0
.nodeset v(vg)={guess_vg} v(xdut.va)={guess_va} v(xdut.vb)={guess_va} v(xdut.vq8)={guess_vq8} v(xdut.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.flag)={vdd} v(xdut.kick)=0 v(xdut.late)=0 v(xdut.xstart.pull)=0 v(xdut.xstart.ptat)={vdd-0.45} v(xdut.vtrim)=0.74

.control
set num_threads=1

* core state
op
let vr0_mv = (v(xdut.vb)-v(xdut.vq8))*1000
let vref_mv = v(vref)*1000
echo "vr0_mv = $&vr0_mv"
echo "vref_mv = $&vref_mv"
let cload_pf = @c.xcl.c1[capacitance]*1e12
echo "cload_pf = $&cload_pf"

* voltage, then current injection
alter Vi acmag=1
ac dec 40 10 1g
let tv = -v(vref)/v(fb)
set voltage_plot = $curplot
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 10 1g
let ti = i(Vi)/(1-i(Vi))
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180*cph(loop)/pi
meas ac ugf_hz find frequency when loop_db=0 fall=1
meas ac phase find loop_ph when loop_db=0 fall=1
meas ac loop_180 find loop_db when loop_ph=-180 fall=1
let pm_deg = 180 + phase
let gm_db = -loop_180
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"

* loop gain curve into the run's folder
set wr_singlescale
set wr_vecnames
wrdata buf_loop.txt loop_db loop_ph
.endc
.end
