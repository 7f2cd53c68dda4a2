* Texora core DC solutions

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref vref vg vg t4 t3 t2 t1 t0 tx_ref

* Hold the mirror gates and the amplifier's output at VDD - vsg and ramp vsg down. The
* source takes whatever the amplifier and the start-up sink or source at that point, so
* every sign change of its current is a DC solution of the closed loop.
* The ramp is a 3 ms transient, not a DC sweep: the DC sweep stopped on Q1 or Q8 at a
* different point for each corner and each small change of the circuit, while the
* transient gets through with its step held to 1 us. At this rate the capacitance on vg draws
* about 3 nA, which moves a crossing by 10 to 20 mV and no count.
* At 1.08 V the npn models stop converging below 0.3 V of VSG, where the legs carry
* picoamperes at -40 C, so the ramp ends there.
.param vsg_start={vdd < 1.1 ? 0.3 : 0.05}
.param t_ramp=3m
.csparam t_stop={t_ramp+100u}
Vbrk vdd vg PWL(0 0.8 100u 0.8 {100u+t_ramp} {vsg_start})
* Guess the regulated sink cascode at the high-current end, where the ramp starts. Left to
* itself, its first point fails at slow_cold.
.nodeset v(xdut.xota.ncas)={vdd-0.1} v(xdut.xota.sink_mid)=0.3

.control
set num_threads=1
tran 1u $&t_stop 100u 1u
let net_na = 1e9*i(Vbrk)
let vsg = v(vdd) - v(vg)
let n = length(net_na)
let crossings = 0
let i = 1
while i < n
  if net_na[i-1]*net_na[i] <= 0 and net_na[i-1] <> 0
    let crossings = crossings + 1
    let at_mv = 1000*vsg[i]
    echo "crossing_vsg_mv = $&at_mv"
  end
  let i = i + 1
end
echo "crossings = $&crossings"
let low_na = net_na[n-1]
echo "net_at_start_na = $&low_na"
.endc
.end
