* Texora start-up from a supply ramp at a trim code

* The run sets tramp and code. The trim pins ramp with the supply.
.include benches/cells.inc
.param vstart=0
.param tstep={min(max(tramp/200, 20n), 0.2u)}
.param tstop={tramp+100u}
* Cap the internal step on the slow ramps. On the 1 ms ramp at slow_cold and tt the step had
* grown to 0.2 us before the amplifier's release, whose edges take tens of nanoseconds, and
* ngspice's step collapsed there.
.param tmax={min(tstep, 0.1u)}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tmax={tmax}
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.save v(vsup) v(vref) v(xdut.xref.vb) v(xdut.xref.vq8) v(xdut.xref.kick)

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tmax
let last = length(time) - 1
let final = v(vref)[last]

* final state
let vref_final_mv = 1000*final
let vr0_final_mv = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
echo "vref_final_mv = $&vref_final_mv"
echo "vr0_final_mv = $&vr0_final_mv"

* settling from the supply source reaching 1.08 V, peak and overshoot
meas tran t_supply when v(vsup)=1.08 rise=1
let index = vector(length(time))
let outside = abs(v(vref) - final) gt 0.01*final
let out_last = maximum(index*outside)
let settle_us = 1e6*(time[out_last] - t_supply)
* a slow ramp can settle before the supply reaches 1.08 V
if settle_us < 0
  let settle_us = 0
end
let overshoot_pct = 100*(maximum(v(vref)) - final)/final
echo "settle_us = $&settle_us"
echo "overshoot_pct = $&overshoot_pct"

* Kicks once the supply is within 10% of its final value: a start that is still held then
* counts one. Below that, on a slow ramp, the start-up may release and kick again while
* the supply is too low for the core to run.
let in_range = v(vsup) ge 0.9*v(vsup)[last]
let on = v(xdut.xref.kick) gt 0.5*v(vsup)
let first = maximum(vector(length(time))*(1 - in_range)) + 1
let now = on[1,last]
let before = on[0,last-1]
let after_first = vector(last) ge first
let kicks_in_range = on[first] + mean(now*(1 - before)*after_first)*last
echo "kicks_in_range = $&kicks_in_range"
.endc
.end
