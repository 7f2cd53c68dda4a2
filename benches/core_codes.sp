* Texora core at the trim ends and mid code

* Each code is settled by a 100 us transient from a supply ramp and read at its end.
.include benches/cells.inc
.param code=16 vstart=0 tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.save v(xdut.xref.vbg) v(xdut.xref.vb) v(xdut.xref.vq8)

.control
set num_threads=1

* code 16, the frame's own
tran 50n 100u
meas tran vbg_90u find v(xdut.xref.vbg) at=90u
let last = length(time) - 1
let vbg = 1000*v(xdut.xref.vbg)[last]
let vr0 = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
let drift = 1e6*abs(v(xdut.xref.vbg)[last] - vbg_90u)
echo "vbg_mv_c16 = $&vbg"
echo "vr0_mv_c16 = $&vr0"
echo "drift_uv_c16 = $&drift"
set vbg_c16 = "$&vbg"

* code 0
alterparam code = 0
reset
tran 50n 100u
meas tran vbg_90u find v(xdut.xref.vbg) at=90u
let last = length(time) - 1
let vbg = 1000*v(xdut.xref.vbg)[last]
let vr0 = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
let drift = 1e6*abs(v(xdut.xref.vbg)[last] - vbg_90u)
echo "vbg_mv_c0 = $&vbg"
echo "vr0_mv_c0 = $&vr0"
echo "drift_uv_c0 = $&drift"
set vbg_c0 = "$&vbg"

* code 31
alterparam code = 31
reset
tran 50n 100u
meas tran vbg_90u find v(xdut.xref.vbg) at=90u
let last = length(time) - 1
let vbg = 1000*v(xdut.xref.vbg)[last]
let vr0 = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
let drift = 1e6*abs(v(xdut.xref.vbg)[last] - vbg_90u)
echo "vbg_mv_c31 = $&vbg"
echo "vr0_mv_c31 = $&vr0"
echo "drift_uv_c31 = $&drift"
set vbg_c31 = "$&vbg"

* trim reach from code 0 to code 31
let reach_mv = $vbg_c31 - $vbg_c0
echo "reach_mv = $&reach_mv"
.endc
.end
