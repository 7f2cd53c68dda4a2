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

* density at 10 kHz
noise v(vref) Vsup lin 1 10k 10k 1
let vn_10k_uv = onoise_spectrum*1e6
echo "vn_10k_uv = $&vn_10k_uv"

* integrated noise, 0.1 to 10 Hz and 10 Hz to 100 kHz
noise v(vref) Vsup dec 20 0.1 10
let vn_01_10_uvrms = onoise_total*1e6
echo "vn_01_10_uvrms = $&vn_01_10_uvrms"
noise v(vref) Vsup dec 20 10 100k
let vn_10_100k_uvrms = onoise_total*1e6
echo "vn_10_100k_uvrms = $&vn_10_100k_uvrms"

* highest density above 10 kHz
noise v(vref) Vsup dec 50 10k 10meg
setplot previous
let density = onoise_spectrum
let vn_peak_uv = 0
let peak_hz = 0
let i = 1
while i < length(density)
  if density[i] > vn_peak_uv/1e6
    let vn_peak_uv = density[i]*1e6
    let peak_hz = frequency[i]
  end
  let i = i + 1
end
echo "vn_peak_uv = $&vn_peak_uv"
echo "vn_peak_hz = $&peak_hz"

* every device's noise at 1 Hz, for the flicker shares of benches/noise_groups.py
noise v(vref) Vsup lin 1 1 1 1
print all > noise_1hz.txt

* spectrum for the datasheet
noise v(vref) Vsup dec 10 1 10meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt onoise_spectrum
.endc
.end
