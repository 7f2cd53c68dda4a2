* Texora mirror ratio I3/I1 on the core's own nodes

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74

.control
set num_threads=1

* cold end
option temp=-40
op
let ratio = @n.xdut.xref.xmirror.xm3.nsg13_lv_pmos[ids]/@n.xdut.xref.xmirror.xm1.nsg13_lv_pmos[ids]
let vds1 = v(vdd) - v(xdut.xref.va)
let vds3 = v(vdd) - v(xdut.xref.vbg)
echo "i3_over_i1_cold = $&ratio"
echo "vds1_cold = $&vds1"
echo "vds3_cold = $&vds3"

* typical
option temp=27
op
let ratio = @n.xdut.xref.xmirror.xm3.nsg13_lv_pmos[ids]/@n.xdut.xref.xmirror.xm1.nsg13_lv_pmos[ids]
let vds1 = v(vdd) - v(xdut.xref.va)
let vds3 = v(vdd) - v(xdut.xref.vbg)
echo "i3_over_i1_typ = $&ratio"
echo "vds1_typ = $&vds1"
echo "vds3_typ = $&vds3"

* hot end
option temp=85
op
let ratio = @n.xdut.xref.xmirror.xm3.nsg13_lv_pmos[ids]/@n.xdut.xref.xmirror.xm1.nsg13_lv_pmos[ids]
let vds1 = v(vdd) - v(xdut.xref.va)
let vds3 = v(vdd) - v(xdut.xref.vbg)
echo "i3_over_i1_hot = $&ratio"
echo "vds1_hot = $&vds1"
echo "vds3_hot = $&vds3"
.endc
.end
