* tx_buf unity-gain figures

.include cells/tx_buf.sp

* supply and bias
* The buffer's own supply current is read in VIDD, so the 3 uA fed to ib_buf is left out.
.param ibias=3u
VDD vdd 0 {vdd} ac 0
VIDD vdd vddb 0
IB vdd ib {ibias}

* input through the core's source impedance
VREF vsrc 0 dc 0.6 ac 0 pulse(0 0.6 1u 10n 10n 1 2)
RSRC vsrc inp 200k

* loop probe at inn, which draws no current
VPROBE inn out dc 0 ac 0

* hold pin, on the buffer's supply until the release test
VHOLD hold vddb DC 0 PWL(0 0 1 0)

XBUF vddb 0 inp inn out ib hold tx_buf

* load, sized as in the macro benches' frame
.param cload=10p
.param cload_side={(sqrt(0.0256+6*cload*1e15)-0.16)/3*1e-6}
XCL out 0 cap_cmim w={cload_side} l={cload_side}

.control
set num_threads=1

* operating point figures
op
let offset_mv = (v(out) - v(inp))*1000
let idd_ua = i(VIDD)*1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
let cload_pf = @c.xcl.c1[capacitance]*1e12
echo "cload_pf = $&cload_pf"

* phase margin with the loop broken at inn
alter VPROBE acmag=1
ac dec 40 1 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_ph = 180*cph(loop)/pi
meas ac f_cross find frequency when loop_db=0 fall=1
meas ac ph_cross find loop_ph when loop_db=0 fall=1
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"
meas ac f_180 find frequency when loop_ph=-180 fall=1
meas ac loop_180 find loop_db when loop_ph=-180 fall=1
let gain_margin_db = -loop_180
echo "gain_margin_db = $&gain_margin_db"

* supply rejection with the loop closed
alter VPROBE acmag=0
alter VDD acmag=1
ac dec 40 1 100meg
let psrr = -db(v(out))
meas ac psrr_worst min psrr from=1 to=10k
meas ac psrr_1meg find psrr at=1meg
echo "psrr_db = $&psrr_worst"
echo "psrr_1meg_db = $&psrr_1meg"

* closed-loop peaking from inp to out
alter VDD acmag=0
alter VREF acmag=1
ac dec 40 1k 1g
let closed_db = db(v(out)/v(inp))
let peaking_db = vecmax(closed_db)
meas ac f_3db when closed_db=-3 fall=1
let f_3db_mhz = f_3db/1e6
echo "peaking_db = $&peaking_db"
echo "f_3db_mhz = $&f_3db_mhz"

* output noise density at 10 kHz
noise v(out) VREF lin 1 10k 10k
let vn_10k_uv = 1e6*onoise_spectrum
echo "vn_10k_uv = $&vn_10k_uv"

* start-up: reference steps from 0 to 0.6 V at 1 us with the output at 0
tran 5n 21u
let err = abs(v(out) - v(vsrc))
meas tran t_90 when v(out)=0.54 rise=1
meas tran t_last when err=6m cross=last
let slew_us = (t_90 - 1u)*1e6
let settle_us = (t_last - 1u)*1e6
echo "slew_us = $&slew_us"
echo "settle_us = $&settle_us"

* small step: 5 mV at 1 us, for overshoot and ringing
alter @VREF[pulse] = [ 0.6 0.605 1u 10n 10n 1 2 ]
tran 1n 3u
meas tran v_before find v(out) at=0.99u
meas tran v_peak max v(out) from=1u to=3u
meas tran v_after find v(out) at=3u
let step_mv = (v_after - v_before)*1000
let overshoot_pct = 100*(v_peak - v_after)/(v_after - v_before)
let err_small = abs(v(out) - v_after)
meas tran t_small when err_small=50u cross=last
let settle_small_ns = (t_small - 1u)*1e9
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_small_ns = $&settle_small_ns"

* The same step with the source resistor shorted, up at 1 us and down at 2 us, so that
* the buffer's own response is seen rather than the source's RC.
alter RSRC resistance = 1
alter @VREF[pulse] = [ 0.6 0.605 1u 5n 5n 1u 4u ]
tran 0.5n 3u
meas tran up_before find v(out) at=0.99u
meas tran up_peak max v(out) from=1u to=2u
meas tran up_after find v(out) at=2u
meas tran down_dip min v(out) from=2u to=3u
meas tran down_after find v(out) at=3u
let up_mv = (up_after - up_before)*1000
let overshoot_up_pct = 100*(up_peak - up_after)/(up_after - up_before)
let overshoot_down_pct = 100*(down_after - down_dip)/(up_after - down_after)
let err_up = abs(v(out) - up_after)
meas tran t_up when err_up=50u cross=last from=1u to=2u
let settle_up_ns = (t_up - 1u)*1e9
echo "up_mv = $&up_mv"
echo "overshoot_up_pct = $&overshoot_up_pct"
echo "overshoot_down_pct = $&overshoot_down_pct"
echo "settle_up_ns = $&settle_up_ns"

* the direct step's waveform into the run's folder
set wr_singlescale
set wr_vecnames
wrdata buf_step.txt v(out) v(inp)

* Release the hold at 1 us with the reference already at 0.6 V through the source
* resistor, as the start-up does once the core has settled.
let vdd_v = v(vdd)[0]
alter RSRC resistance = 200k
alter @VREF[pulse] = [ 0.6 0.6 0 1n 1n 1 2 ]
alter @VHOLD[pwl] = [ 0 -$&vdd_v 1u -$&vdd_v 1.01u 0 ]
tran 1n 6u
meas tran release_peak max v(out) from=1u to=6u
meas tran release_final find v(out) at=6u
let release_overshoot_pct = 100*(release_peak - release_final)/release_final
let err_release = abs(v(out) - release_final)
meas tran t_release when err_release=6m cross=last
let release_settle_ns = (t_release - 1u)*1e9
echo "release_overshoot_pct = $&release_overshoot_pct"
echo "release_settle_ns = $&release_settle_ns"
wrdata buf_release.txt v(out) v(xbuf.x) v(xbuf.yn) v(xbuf.yp)
.endc

.end
