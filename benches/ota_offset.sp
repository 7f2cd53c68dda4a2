* Texora OTA offset gain to VBG

.include benches/cells.inc
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)=0.6 v(vref)=0.6

.control
set num_threads=1
op
let vbg0 = v(xdut.xref.vbg)
set balanced_plot = $curplot

* A 1 mV rise of XMNA's threshold acts as 1 mV in series with its gate (va).
alter @n.xdut.xref.xcore.xmna.nsg13_lv_nmos[delvto] = 1m
op
let vbg1 = v(xdut.xref.vbg)
let vbg0 = {$balanced_plot}.vbg0
let gain = (vbg0 - vbg1)/1m
echo "offset_gain = $&gain"
.endc
.end
