* Texora OTA offset gain to VBG

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74

.control
set num_threads=1

* A rise of XMNA's threshold acts as the same voltage in series with its gate (va). The
* difference between +5 mV and -5 mV cancels the square term. An operating point can sit
* up to 1 mV off the settled VBG at a relative tolerance of 1e-4, depending on where Newton
* starts, so each point is settled by a 200 us transient from its operating point.
alter @n.xdut.xref.xcore.xmna.nsg13_lv_nmos[delvto] = 5m
op
tran 1u 200u
let vbg_up = v(xdut.xref.vbg)[length(v(xdut.xref.vbg))-1]
set up_plot = $curplot

alter @n.xdut.xref.xcore.xmna.nsg13_lv_nmos[delvto] = -5m
op
tran 1u 200u
let vbg_down = v(xdut.xref.vbg)[length(v(xdut.xref.vbg))-1]
let vbg_up = {$up_plot}.vbg_up
let gain = (vbg_down - vbg_up)/10m
echo "offset_gain = $&gain"
.endc
.end
