* Texora operating point against a settled transient

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74
.save v(vref) v(xdut.xref.vb) v(xdut.xref.vq8)

.control
set num_threads=1

* operating point
op
let vref_op = v(vref)
let vref_op_mv = 1000*vref_op
echo "vref_op_mv = $&vref_op_mv"
set op_plot = $curplot

* the same circuit settled by a transient from that point, supply held
tran 1u 400u
let last = length(time) - 1
let vref_tran_mv = 1000*v(vref)[last]
let drift_uv = 1e6*abs(v(vref)[last] - v(vref)[last - 50])
let op_error_uv = 1e6*abs(v(vref)[last] - {$op_plot}.vref_op)
echo "vref_tran_mv = $&vref_tran_mv"
echo "drift_uv = $&drift_uv"
echo "op_error_uv = $&op_error_uv"
.endc
.end
