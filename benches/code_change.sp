* Texora VREF through a trim code change

.include benches/cells.inc

* Supply, ramped from zero, and the 10 pF load. The core starts up from the ramp, as
* an operating point of the whole macro does not converge at every corner.
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
XCL vref 0 cap_cmim w=81.6u l=81.6u
Xdut vdd 0 vref pin4 pin3 pin2 pin1 pin0 texora

* Code 16 is held from the start, code 15 is written at t_down, once the slowest start-up
* has settled, and code 16 again at t_up. The marker sources hand the times to the control
* section.
.param t_down=100u t_hold=40u t_edge=2n
.param t_up={t_down+t_hold}
Vmark_down mark_down 0 {t_down}
Vmark_up mark_up 0 {t_up}
Vmark_stop mark_stop 0 {t_up+t_hold}

* Trim register outputs: one kit inverter a bit on the macro's own supply, each behind
* 1 kohm of wiring and 50 fF of pin load. The stimuli are the inverted codes.
VS4 s4 0 PWL(0 0 {t_down} 0 {t_down+t_edge} {vdd} {t_up} {vdd} {t_up+t_edge} 0)
VS3 s3 0 PWL(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0 {t_up} 0 {t_up+t_edge} {vdd})
VS2 s2 0 PWL(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0 {t_up} 0 {t_up+t_edge} {vdd})
VS1 s1 0 PWL(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0 {t_up} 0 {t_up+t_edge} {vdd})
VS0 s0 0 PWL(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0 {t_up} 0 {t_up+t_edge} {vdd})
.subckt pin_driver in pin vdd
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Rwire out pin 1k
Cpin pin 0 50f
.ends pin_driver
XD4 s4 pin4 vdd pin_driver
XD3 s3 pin3 vdd pin_driver
XD2 s2 pin2 vdd pin_driver
XD1 s1 pin1 vdd pin_driver
XD0 s0 pin0 vdd pin_driver

.save v(vref) v(mark_down) v(mark_up) v(mark_stop)

.control
set num_threads=1

* read the write times, then run to the end of the second window
op
let stop = v(mark_stop)
tran 1n $&stop 0 50n
let t_down = v(mark_down)[0]
let t_up = v(mark_up)[0]
let t_stop = v(mark_stop)[0]
let index = vector(length(time))
let last = length(time) - 1

* settled values at the end of each window
let before_window = (time le t_down)
let down_window = (time gt t_down) * (time le t_up)
let up_window = time gt t_up
let v16 = v(vref)[last]
let v15 = vecmax(index*down_window)
let v15 = v(vref)[v15]
let vref16_mv = 1000*v16
let vref15_mv = 1000*v15
echo "vref16_mv = $&vref16_mv"
echo "vref15_mv = $&vref15_mv"

* drift over the last 20 us of each window, which shows whether it has settled
let tail = (time gt (t_down - 20u)) * before_window
let drift_before_mv = 1000*(vecmax(v(vref)*tail + (1 - tail)*v16) - vecmin(v(vref)*tail + (1 - tail)*v16))
let tail = (time gt (t_up - 20u)) * down_window
let drift_down_mv = 1000*(vecmax(v(vref)*tail + (1 - tail)*v15) - vecmin(v(vref)*tail + (1 - tail)*v15))
let tail = time gt (t_stop - 20u)
let drift_up_mv = 1000*(vecmax(v(vref)*tail + (1 - tail)*v16) - vecmin(v(vref)*tail + (1 - tail)*v16))
echo "drift_before_mv = $&drift_before_mv"
echo "drift_down_mv = $&drift_down_mv"
echo "drift_up_mv = $&drift_up_mv"

* 16 to 15: largest distance from the settled value, the part of it outside the step,
* and the settling times (zero where VREF never leaves the band)
let deviation = abs(v(vref) - v15)*down_window
let excursion_down_mv = 1000*vecmax(deviation)
let peak = vecmax(v(vref)*down_window)
let dip = vecmin(v(vref)*down_window + (1 - down_window)*v15)
let beyond = (peak - v16 + v15 - dip + abs(peak - v16 - v15 + dip))/2
let beyond_down_mv = 1000*beyond
let out_last = vecmax(index*(deviation gt 1m))
let settle_down_1mv_us = 1e6*(time[out_last] - t_down)*(out_last gt 0)
let out_last = vecmax(index*(deviation gt 0.1m))
let settle_down_01mv_us = 1e6*(time[out_last] - t_down)*(out_last gt 0)
echo "excursion_down_mv = $&excursion_down_mv"
echo "beyond_down_mv = $&beyond_down_mv"
echo "settle_down_1mv_us = $&settle_down_1mv_us"
if drift_down_mv < 0.05
  echo "settle_down_01mv_us = $&settle_down_01mv_us"
else
  echo "VREF does not settle within 0.1 mV after 16 to 15"
end

* 15 to 16, the same
let deviation = abs(v(vref) - v16)*up_window
let excursion_up_mv = 1000*vecmax(deviation)
let peak = vecmax(v(vref)*up_window)
let dip = vecmin(v(vref)*up_window + (1 - up_window)*v16)
let beyond = (peak - v16 + v15 - dip + abs(peak - v16 - v15 + dip))/2
let beyond_up_mv = 1000*beyond
let out_last = vecmax(index*(deviation gt 1m))
let settle_up_1mv_us = 1e6*(time[out_last] - t_up)*(out_last gt 0)
let out_last = vecmax(index*(deviation gt 0.1m))
let settle_up_01mv_us = 1e6*(time[out_last] - t_up)*(out_last gt 0)
echo "excursion_up_mv = $&excursion_up_mv"
echo "beyond_up_mv = $&beyond_up_mv"
echo "settle_up_1mv_us = $&settle_up_1mv_us"
if drift_up_mv < 0.05
  echo "settle_up_01mv_us = $&settle_up_01mv_us"
else
  echo "VREF does not settle within 0.1 mV after 15 to 16"
end

* worse of the two writes
let excursion_mv = (excursion_down_mv + excursion_up_mv + abs(excursion_down_mv - excursion_up_mv))/2
echo "excursion_mv = $&excursion_mv"
.endc
.end
