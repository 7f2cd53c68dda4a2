* Texora core DC solutions

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref vref vg vg t4 t3 t2 t1 t0 tx_ref

* Hold the mirror gates and the amplifier's output at VDD - vsg and sweep vsg. The source
* takes whatever the amplifier and the start-up sink or source at that point, so every
* sign change of its current is a DC solution of the closed loop.
* At 1.08 V (slow_cold) the npn models stop converging below 0.3 V of VSG, where the
* legs carry picoamperes at -40 C, so the sweep starts there.
.param vsg_start={vdd < 1.1 ? 0.3 : 0.05}
.param vsg_step=0.0025
.csparam vsg_start={vsg_start}
.csparam vsg_step={vsg_step}
Vbrk vdd vg DC 0.8
* Guess the regulated sink cascode at the high-current end, where the sweep starts. Left to
* itself, its first point fails at slow_cold.
.nodeset v(xdut.xota.ncas)={vdd-0.1} v(xdut.xota.sink_mid)=0.3

.control
set num_threads=1
* With the drawn core at slow_cold, 300 iterations a point stopped the sweep on Q8 near
* 545 mV of VSG; 1000 let every point converge from its neighbour.
option itl2=1000 itl6=100
* sweep down from the high-current end, where every device conducts
dc Vbrk 0.8 $&vsg_start -$&vsg_step
let net_na = 1e9*i(Vbrk)
let n = length(net_na)
* print no count from a sweep cut short by a failed point
let expected = floor((0.8 - vsg_start)/vsg_step + 0.5) + 1
if n < expected
  echo "the sweep stopped after $&n points"
  quit 1
end
let crossings = 0
let i = 1
while i < n
  if net_na[i-1]*net_na[i] <= 0 and net_na[i-1] <> 0
    let crossings = crossings + 1
    let at_mv = 1000*(0.8 - vsg_step*i)
    echo "crossing_vsg_mv = $&at_mv"
  end
  let i = i + 1
end
echo "crossings = $&crossings"
let low_na = net_na[n-1]
echo "net_at_start_na = $&low_na"
.endc
.end
