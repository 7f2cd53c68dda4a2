* Texora line regulation and output impedance

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
Iz 0 vref DC 0 AC 0
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74

.control
set num_threads=1

* core state
op
let vr0_mv = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
let vref_mv = v(vref)*1000
echo "vr0_mv = $&vr0_mv"
echo "vref_mv = $&vref_mv"

* VREF from 1.08 to 1.32 V
dc Vsup 1.08 1.32 0.01
let last = length(v(vref)) - 1
let line_mv_per_v = 1000*(v(vref)[last] - v(vref)[0])/0.24
echo "line_mv_per_v = $&line_mv_per_v"

* output impedance, the load included
alter Iz acmag=1
ac dec 20 10 100meg
let zout = abs(v(vref))
meas ac zout_1k_ohm find zout at=1k
meas ac zout_100k_ohm find zout at=100k
meas ac zout_1meg_ohm find zout at=1meg
set wr_singlescale
set wr_vecnames
wrdata zout_curve.txt zout
.endc
.end
