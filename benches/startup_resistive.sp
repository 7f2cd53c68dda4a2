* Texora start-up from the resistive state

* The supply is up from the start. A bench switch holds the mirror gates where the legs
* carry a few hundred nA, both npn are off and va = vb = I R1, then lets go at 20 us. The
* run starts from zero and settles into that state while held, because the held state
* has no operating point that Newton finds at slow_cold.
.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
* Hold the gates on a diode copy of M1 that carries ihold, so the held leg current follows
* neither process nor temperature and va stays below the npn's turn-on at every crossing.
.param ihold=0.4u
XMHOLD hold_src hold_src vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.4p ad=5.4p ps=40u pd=40u
Ihold hold_src 0 DC {ihold}
Shold xdut.vg hold_src release 0 hold_switch
Vrelease release 0 PWL(0 1 20u 1 20.01u 0)
.model hold_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
.save v(vsup) v(vref) v(xdut.xref.va) v(xdut.xref.vb) v(xdut.xref.vq8) v(xdut.xref.kick)

.control
set num_threads=1

* hold, release and settle
tran 10n 80u uic
let last = length(time) - 1

* held state just before the release
meas tran va_held find v(xdut.xref.va) at=19.9u
meas tran vb_held find v(xdut.xref.vb) at=19.9u
meas tran vq8_held find v(xdut.xref.vq8) at=19.9u
let va_held_mv = 1000*va_held
let vb_held_mv = 1000*vb_held
let vq8_held_mv = 1000*vq8_held
echo "va_held_mv = $&va_held_mv"
echo "vb_held_mv = $&vb_held_mv"
echo "vq8_held_mv = $&vq8_held_mv"

* from the release
let final = v(vref)[last]
let vref_final_mv = 1000*final
let vr0_final_mv = 1000*(v(xdut.xref.vb)[last] - v(xdut.xref.vq8)[last])
echo "vref_final_mv = $&vref_final_mv"
echo "vr0_final_mv = $&vr0_final_mv"
let index = vector(length(time))
let outside = abs(v(vref) - final) gt 0.01*final
let out_last = maximum(index*outside)
let settle_us = 1e6*time[out_last] - 20
let after = time gt 20u
let overshoot_pct = 100*(maximum(v(vref)*after) - final)/final
echo "settle_us = $&settle_us"
echo "overshoot_pct = $&overshoot_pct"

* rising edges of the kick, the first one at the start
let on = v(xdut.xref.kick) gt 0.5*v(vsup)
let now = on[1,last]
let before = on[0,last-1]
let kicks = on[0] + mean(now*(1 - before))*last
echo "kicks = $&kicks"
.endc
.end
