* Texora trim code sweep

* The deck takes its temperature from the run: make code-sweep sets 27 C with --at temp=27.
.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
.param guess_va=0.65 guess_vq8=0.6
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74

.control
set num_threads=1

* sweep every code, printing VREF and the drop across R0
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let vout = v(vref)*1000
  let vr0 = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
  echo "vout_c$&code = $&vout"
  echo "vr0_c$&code = $&vr0"
  let code = code + 1
end
.endc
.end
