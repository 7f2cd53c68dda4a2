* Texora output noise at 10 kHz

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74

.control
set num_threads=1

* core state
op
let vr0_mv = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
let vref_mv = v(vref)*1000
echo "vr0_mv = $&vr0_mv"
echo "vref_mv = $&vref_mv"

* density at 10 kHz, with every device's share
noise v(vref) Vsup lin 1 10k 10k 1
setplot noise1
print all
let vn_10k_uv = onoise_spectrum*1e6
echo "vn_10k_uv = $&vn_10k_uv"

* spectrum for the datasheet
noise v(vref) Vsup dec 10 1 10meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt onoise_spectrum
.endc
.end
