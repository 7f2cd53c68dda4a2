* Texora core DC solutions

.include benches/cells.inc
.include benches/frame.inc
Xdut vdd 0 vref vref vgo vg t4 t3 t2 t1 t0 tx_ref

* Break the loop at the mirror gates and leave the OTA output open. Every crossing of
* vgo = vg is a DC solution of the closed loop, so one crossing means that no resistive
* or low-current state exists in the swept range. The sweep ends at a VSG of 50 mV, where
* the legs are off and the macro draws 2.0 uA at tt and 2.6 uA at fast_hot, most of it the
* start-up's injector.
* At 1.08 V (slow_cold) the npn models stop converging below 0.3 V of VSG, where the
* macro draws 1.5 uA, so the sweep ends there.
.param vsg_end={vdd < 1.1 ? 0.3 : 0.05}
Vbrk frac 0 DC 0
Ebrk vg 0 frac 0 {vdd-vsg_end}

.control
set num_threads=1
* sweep from 0 up in 500 steps
option itl2=300
dc Vbrk 0 1 0.002
let d = v(vgo) - v(vg)
let n = length(d)
* print no count from a sweep cut short by a failed point
if n < 501
  echo "the sweep stopped after $&n points"
  quit 1
end
let crossings = 0
let at_mv = 0
let i = 1
while i < n
  if d[i-1]*d[i] <= 0 and d[i-1] <> 0
    let crossings = crossings + 1
    let at_mv = v(vg)[i]*1000
    echo "crossing_vg_mv = $&at_mv"
  end
  let i = i + 1
end
echo "crossings = $&crossings"
.endc
.end
