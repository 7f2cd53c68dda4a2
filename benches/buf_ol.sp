* tx_buf open-loop gain

.include cells/tx_buf.sp

* supply and bias
.param ibias=3u
VDD vdd 0 {vdd}
IB vdd ib {ibias}

* inp held at the reference through the core's source impedance
VREF vsrc 0 dc 0.6
RSRC vsrc inp 200k

* close the loop at DC only and drive inn, the input that carries the feedback
LFB out inn 1e9
CFB inn drive 1
VDRIVE drive 0 dc 0 ac 1

XBUF vdd 0 inp inn out ib vdd tx_buf
CL out 0 10p

.control
set num_threads=1

* headroom of the tail, pair and cascodes at the operating point
op
let vds_tail_mv = v(xbuf.tail)*1000
let vds_pair_mv = (v(xbuf.yp)-v(xbuf.tail))*1000
let vds_casc_n_mv = (v(xbuf.dn)-v(xbuf.yn))*1000
let vds_casc_p_mv = (v(xbuf.x)-v(xbuf.yp))*1000
let vdsat_pair_mv = @n.xbuf.xm2.nsg13_lv_nmos[vdss]*1000
let vdsat_casc_mv = @n.xbuf.xm2c.nsg13_lv_nmos[vdss]*1000
echo "vds_tail_mv = $&vds_tail_mv"
echo "vds_pair_mv = $&vds_pair_mv"
echo "vdsat_pair_mv = $&vdsat_pair_mv"
echo "vds_casc_n_mv = $&vds_casc_n_mv"
echo "vds_casc_p_mv = $&vds_casc_p_mv"
echo "vdsat_casc_mv = $&vdsat_casc_mv"

* thinnest saturation margin, VDS - VDSAT, over the buffer's devices that conduct
let sat_margin_mv = 1e3
foreach device xmb xmt1 xms1 xmrs xmn xmnc xmr xm1 xm2 xm1c xm2c
  let margin = (@n.xbuf.{$device}.nsg13_lv_nmos[vds] - @n.xbuf.{$device}.nsg13_lv_nmos[vdss])*1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set thinnest = $device
  end
end
foreach device xmpb xmpc1 xm3 xm4 xm5
  let margin = (@n.xbuf.{$device}.nsg13_lv_pmos[vds] - @n.xbuf.{$device}.nsg13_lv_pmos[vdss])*1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set thinnest = $device
  end
end
echo "sat_margin_mv = $&sat_margin_mv"
echo "thinnest device: $thinnest"

* small-signal figures of the pair, the cascode and the output device
let gm_pair_us = @n.xbuf.xm2.nsg13_lv_nmos[gm]*1e6
let gm_casc_us = @n.xbuf.xm2c.nsg13_lv_nmos[gm]*1e6
let gm_out_us = @n.xbuf.xm5.nsg13_lv_pmos[gm]*1e6
let cgg_out_ff = @n.xbuf.xm5.nsg13_lv_pmos[cgg]*1e15
let gm_load_us = @n.xbuf.xm3.nsg13_lv_pmos[gm]*1e6
echo "gm_pair_us = $&gm_pair_us"
echo "gm_casc_us = $&gm_casc_us"
echo "gm_out_us = $&gm_out_us"
echo "cgg_out_ff = $&cgg_out_ff"
echo "gm_load_us = $&gm_load_us"

* gain from inn to out, sign removed
ac dec 40 0.1 100meg
let gain = -v(out)/v(inn)
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=0.1
meas ac ugf_hz find frequency when gain_mag=0 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
