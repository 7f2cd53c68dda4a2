* Texora start-up from a 10 us supply ramp

.include benches/cells.inc
.param code=16 vstart=0 tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.save v(vsup) v(vref) v(xdut.xref.vb) v(xdut.xref.vq8) v(xdut.xref.kick) @n.xdut.xref.xstart.xms.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 20n 160u
let last = length(time) - 1
let final = v(vref)[last]

* final state
let vref_final_mv = 1000*final
let vr0_final_mv = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
let i_inj_na = 1e9*abs(@n.xdut.xref.xstart.xms.nsg13_lv_nmos[ids][last])
echo "vref_final_mv = $&vref_final_mv"
echo "vr0_final_mv = $&vr0_final_mv"
echo "i_inj_na = $&i_inj_na"

* settling from the supply source reaching 1.08 V
meas tran t_supply when v(vsup)=1.08 rise=1
let index = vector(length(time))
let outside = abs(v(vref) - final) gt 0.01*final
let out_last = maximum(index*outside)
let settle_us = 1e6*(time[out_last] - t_supply)
echo "settle_us = $&settle_us"

* peak and overshoot over the final value
let vref_peak_mv = 1000*maximum(v(vref))
let overshoot_pct = 100*(maximum(v(vref)) - final)/final
echo "vref_peak_mv = $&vref_peak_mv"
echo "overshoot_pct = $&overshoot_pct"

* rising edges of the kick once the supply is above half
let on = (v(xdut.xref.kick) gt 0.5*v(vsup)) * (v(vsup) gt 0.5)
let now = on[1,last]
let before = on[0,last-1]
let kicks = on[0] + mean(now*(1 - before))*last
echo "kicks = $&kicks"

* the supply and VREF waveforms for the datasheet plot, into the run's folder (tools/plot_datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata startup_curve.txt v(vsup) v(vref)
.endc
.end
