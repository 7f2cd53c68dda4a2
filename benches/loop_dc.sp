* Texora core DC solutions: the loop broken at the mirror gates, swept from 0 to VDD - 0.25 V
*
* The OTA output vgo is left open and the mirror gates vg are driven by a source. Every
* crossing of vgo = vg is a DC solution of the closed loop, so a count of one shows that
* the settled core is the only operating point: no resistive or zero-current state exists
* for an operating point or a ramp to land in (design review, finding R12).

.include benches/cells.inc
.include benches/frame.inc
Xdut vdd 0 vref vref vgo vg t4 t3 t2 t1 t0 tx_ref
* the gates follow the swept fraction of VDD - 0.25 V; above that, at a VSG below 0.25 V,
* the mirrors carry a few nA at most, and the npn models at -40 C stop converging there
Vbrk frac 0 DC 0
Ebrk vg 0 frac 0 {vdd-0.25}

.control
set num_threads=1
* from 0 up in 500 steps
dc Vbrk 0 1 0.002
let d = v(vgo) - v(vg)
let n = length(d)
* a sweep cut short by a failed point prints no count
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
