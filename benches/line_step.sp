* Texora supply step at VREF

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74
.save v(vsup) v(vref) v(vdd) v(xdut.xref.vbg) v(xdut.xref.vb) v(xdut.xref.vq8) v(xdut.xref.kick)

.control
set num_threads=1

* Settle at the corner's own supply, where the benches' guesses hold, then bring the
* frame's source (behind its 1 ohm, and driving the trim pins too) down to 1.08 V.
* It steps up to 1.32 V in 100 ns at 60 us and back down in 100 ns at 160 us.
op
let vstart = v(vsup)
alter @Vsup[pwl] = [ 0 $&vstart 10u $&vstart 20u 1.08 60u 1.08 60.1u 1.32 160u 1.32 160.1u 1.08 ]
tran 10n 260u 0 20n
let last = length(time) - 1

* final state
let vr0_final_mv = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
let vref_final_mv = 1000*v(vref)[last]
echo "vr0_final_mv = $&vr0_final_mv"
echo "vref_final_mv = $&vref_final_mv"

* each edge against the level VREF settles to before the next edge
meas tran high_v avg v(vref) from=150u to=160u
meas tran low_v avg v(vref) from=250u to=260u
meas tran rise_max max v(vref) from=60u to=160u
meas tran rise_min min v(vref) from=60u to=160u
meas tran fall_max max v(vref) from=160u to=260u
meas tran fall_min min v(vref) from=160u to=260u
let rise_up_mv = 1000*(rise_max - high_v)
let rise_down_mv = 1000*(high_v - rise_min)
let fall_up_mv = 1000*(fall_max - low_v)
let fall_down_mv = 1000*(low_v - fall_min)
echo "rise_up_mv = $&rise_up_mv"
echo "rise_down_mv = $&rise_down_mv"
echo "fall_up_mv = $&fall_up_mv"
echo "fall_down_mv = $&fall_down_mv"

* time from each edge until VREF stays within 1 mV of its level
let index = vector(length(time))
let rise_out = (time ge 60u) * (time lt 160u) * (abs(v(vref) - high_v) gt 1m)
let fall_out = (time ge 160u) * (abs(v(vref) - low_v) gt 1m)
let rise_last = maximum(index*rise_out)
let fall_last = maximum(index*fall_out)
let rise_settle_us = (rise_last gt 0)*1e6*(time[rise_last] - 60u)
let fall_settle_us = (fall_last gt 0)*1e6*(time[fall_last] - 160u)
echo "rise_settle_us = $&rise_settle_us"
echo "fall_settle_us = $&fall_settle_us"

* whether the start-up kicked during the steps
let on = v(xdut.xref.kick) gt 0.5*v(vdd)
let kicked = maximum(on)
echo "kicked = $&kicked"

set wr_singlescale
set wr_vecnames
wrdata line_step_curve.txt v(vdd) v(vref) v(xdut.xref.vbg)
.endc
.end
