* tx_startup with the core, supply ramp

.include cells/tx_mirror.sp
.include cells/tx_core.sp
.include cells/tx_ota.sp
.include cells/tx_trimdrv.sp
.include cells/tx_startup.sp

* ramp the supply through a small source resistance
.param tramp=10u
.param vstart=0
.param tstop={tramp+150u}
.param tstep={tramp/500}
.csparam tstop={tstop}
.csparam tstep={tstep}
VDD vsupply 0 pwl(0 {vstart} {tramp} {vdd})
RDD vsupply vdd 10

* wire the core as tx_ref does, at trim code 16
Xmirror vdd 0 vg va vb vbg ib_ota ib_buf ib_start tx_mirror
Xcore vdd 0 va vb vq8 vbg nd1 nd2 ntail tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0 tx_core
Xota vdd 0 nd1 nd2 ntail vg ib_ota tx_ota
Xstart vdd 0 vg va vq8 ib_start tx_startup
Xtrim vdd 0 t4 t3 t2 t1 t0 tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0 tx_trimdrv

* tie the trim pins through 1 kohm
RT4 vdd t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k

* load ib_buf with the buffer's bias diode and vbg with its input gate
XMD ib_buf ib_buf 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.7p ad=2.7p ps=17u pd=17u
CVBG vbg 0 2p

.option method=gear reltol=1e-4
.save v(vsupply) v(vdd) v(va) v(vb) v(vq8) v(vbg) v(vg) v(xstart.flag) v(xstart.kick) @n.xstart.xms.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran $&tstep $&tstop

* take the final values
let nlast = length(time) - 1
let vbg_end = v(vbg)[nlast]
let vbg_final_mv = 1000*vbg_end
let vr0_mv = 1000*(v(vb)[nlast] - v(vq8)[nlast])
let i_inj_na = 1e9*@n.xstart.xms.nsg13_lv_nmos[ids][nlast]

* Measure settling from the source reaching 1.08 V. The supply node itself
* stays a few 100 uV lower and never crosses 1.08 V at slow_cold.
meas tran t_vdd when v(vsupply)=1.0799 rise=1
let index = vector(length(time))
let outside = abs(v(vbg) - vbg_end) gt 0.01*vbg_end
let last = maximum(index*outside)
let settle_us = 1e6*(time[last] - t_vdd)
if settle_us < 0
  let settle_us = 0
end

* count rising edges of the switch gate once the supply is above 0.5 V
let iinj = @n.xstart.xms.nsg13_lv_nmos[ids]
let on = (v(xstart.kick) gt 0.5*v(vdd)) * (v(vdd) gt 0.5)
let now = on[1,nlast]
let before = on[0,nlast-1]
let kicks = on[0] + mean(now*(1 - before))*nlast
let i_inj_peak_ua = 1e6*maximum(iinj)

echo "settle_us = $&settle_us"
echo "vbg_final_mv = $&vbg_final_mv"
echo "vr0_mv = $&vr0_mv"
echo "i_inj_na = $&i_inj_na"
echo "kicks = $&kicks"
echo "i_inj_peak_ua = $&i_inj_peak_ua"
.endc

.end
