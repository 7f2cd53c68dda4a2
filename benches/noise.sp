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

* Flicker shares at 1 Hz, where flicker is all but the whole density: each group's
* devices' noise power against the output's. The start-up and trim share is what the
* named groups leave, so a device left out of a list shows up there.
noise v(vref) Vsup lin 1 1 1 1
let total = onoise_spectrum*onoise_spectrum

let pair = 0
foreach device xcore.xmna.nsg13_lv_nmos xcore.xmnb.nsg13_lv_nmos
  let x = "onoise_n.xdut.xref.{$device}"
  let pair = pair + x*x
end

let loads = 0
foreach device xota.xml1.nsg13_lv_pmos xota.xml2.nsg13_lv_pmos
  let x = "onoise_n.xdut.xref.{$device}"
  let loads = loads + x*x
end

let second = 0
foreach device xmb.nsg13_lv_nmos xmt.nsg13_lv_nmos xmp2.nsg13_lv_pmos xmps.nsg13_lv_pmos xmr.nsg13_lv_pmos xmd.nsg13_lv_nmos xms.nsg13_lv_nmos xmsc.nsg13_lv_nmos xmr2.nsg13_lv_pmos xmg.nsg13_lv_nmos xmh1.nsg13_lv_pmos xmh2.nsg13_lv_nmos
  let x = "onoise_n.xdut.xref.xota.{$device}"
  let second = second + x*x
end

let mirror = 0
foreach device xm1.nsg13_lv_pmos xm2.nsg13_lv_pmos xm3.nsg13_lv_pmos xmc1.nsg13_lv_pmos xmc2.nsg13_lv_pmos xmc3.nsg13_lv_pmos xm4.nsg13_lv_pmos xm5.nsg13_lv_pmos xm6.nsg13_lv_pmos xm7.nsg13_lv_pmos xmb.nsg13_lv_pmos xmnd.nsg13_lv_nmos xmns.nsg13_lv_nmos xmcb.nsg13_lv_pmos
  let x = "onoise_n.xdut.xref.xmirror.{$device}"
  let mirror = mirror + x*x
end

* core resistor units and npn units, counted as tools/core_sizes.py gives them
let resistors = 0
compose units values 37 37 1 1 21 6 4 3 1 2 4 8 16
let j = 0
foreach prefix xr1ak_ xr1bk_ xr1au_ xr1bu_ xr3k_ xr3u_ xr0k_ xr0u_ xrt0_ xrt1_ xrt2_ xrt3_ xrt4_
  let i = 0
  while i < units[j]
    set index = "$&i"
    let x = "onoise_n.xdut.xref.xcore.{$prefix}{$index}.nr1"
    let resistors = resistors + x*x
    let i = i + 1
  end
  let j = j + 1
end
foreach device xota.xrz.nr1 xtrim.xrq.nr1
  let x = "onoise_n.xdut.xref.{$device}"
  let resistors = resistors + x*x
end

let npn = 0
compose units values 4 32
let j = 0
foreach prefix xq1_ xq8_
  let i = 0
  while i < units[j]
    set index = "$&i"
    let x = "onoise_q.xdut.xref.xcore.{$prefix}{$index}.qnpn13g2"
    let npn = npn + x*x
    let i = i + 1
  end
  let j = j + 1
end

let buffer = 0
foreach device xmb.nsg13_lv_nmos xmt1.nsg13_lv_nmos xmt2.nsg13_lv_nmos xmt3.nsg13_lv_nmos xms1.nsg13_lv_nmos xms2.nsg13_lv_nmos xms3.nsg13_lv_nmos xmrs.nsg13_lv_nmos xmn.nsg13_lv_nmos xmpb.nsg13_lv_pmos xmpc1.nsg13_lv_pmos xmpc2.nsg13_lv_pmos xmnc.nsg13_lv_nmos xrsh.nr1 xmr.nsg13_lv_nmos xrf.nr1 xm1.nsg13_lv_nmos xm2.nsg13_lv_nmos xm1c.nsg13_lv_nmos xm2c.nsg13_lv_nmos xm3.nsg13_lv_pmos xm4.nsg13_lv_pmos xm5.nsg13_lv_pmos xmh.nsg13_lv_pmos
  let x = "onoise_n.xdut.xref.xbuf.{$device}"
  let buffer = buffer + x*x
end

let flicker_pair_pct = 100*pair/total
let flicker_loads_pct = 100*loads/total
let flicker_second_stage_pct = 100*second/total
let flicker_mirror_pct = 100*mirror/total
let flicker_resistors_pct = 100*resistors/total
let flicker_npn_pct = 100*npn/total
let flicker_buffer_pct = 100*buffer/total
let flicker_startup_trim_pct = 100 - flicker_pair_pct - flicker_loads_pct - flicker_second_stage_pct - flicker_mirror_pct - flicker_resistors_pct - flicker_npn_pct - flicker_buffer_pct
echo "flicker_pair_pct = $&flicker_pair_pct"
echo "flicker_loads_pct = $&flicker_loads_pct"
echo "flicker_second_stage_pct = $&flicker_second_stage_pct"
echo "flicker_mirror_pct = $&flicker_mirror_pct"
echo "flicker_resistors_pct = $&flicker_resistors_pct"
echo "flicker_npn_pct = $&flicker_npn_pct"
echo "flicker_buffer_pct = $&flicker_buffer_pct"
echo "flicker_startup_trim_pct = $&flicker_startup_trim_pct"

* spectrum for the datasheet
noise v(vref) Vsup dec 10 1 10meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt onoise_spectrum
.endc
.end
