* Texora core loop phase margin

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref vref vgo vg t4 t3 t2 t1 t0 tx_ref

* double-injection probe between the OTA output and the mirror gates
Vi vg vgo DC 0 AC 0
Ii 0 vg DC 0 AC 0
.nodeset v(vg)={guess_vg} v(xdut.va)={guess_va} v(xdut.vb)={guess_va} v(xdut.vq8)={guess_vq8} v(xdut.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.flag)={vdd} v(xdut.kick)=0 v(xdut.late)=0 v(xdut.xstart.pull)=0 v(xdut.xstart.ptat)={vdd-0.45} v(xdut.vtrim)=0.74

.control
set num_threads=1
let pm_worst = 180
let gm_worst = 1000
let crossed = 1

* codes 0, 16 and 31
foreach code 0 16 31
  alterparam code = $code
  reset
  op
  let vr0 = (v(xdut.vb)-v(xdut.vq8))*1000
  let vout = v(vref)*1000
  echo "vr0_mv_c$code = $&vr0"
  echo "vref_mv_c$code = $&vout"
  alter Ii acmag=0
  alter Vi acmag=1
  ac dec 40 10 100meg
  let tv = -v(vgo)/v(vg)
  set voltage_plot = $curplot
  alter Vi acmag=0
  alter Ii acmag=1
  ac dec 40 10 100meg
  let ti = i(Vi)/(1-i(Vi))
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180*cph(loop)/pi
  let dc_db = loop_db[0]
  echo "gain_db_c$code = $&dc_db"
  * a loop whose gain never reaches 0 dB has no phase margin: nothing is printed for it,
  * so its rows are not measured and fail
  if vecmax(loop_db) > 0
    meas ac ugf find frequency when loop_db=0 fall=1
    meas ac phase find loop_ph when loop_db=0 fall=1
    let pm = 180 + phase
    echo "pm_deg_c$code = $&pm"
    echo "ugf_hz_c$code = $&ugf"
    if pm < pm_worst
      let pm_worst = pm
    end
    * gain margin: loop gain where the phase first passes -180 degrees
    meas ac loop_180 find loop_db when loop_ph=-180 fall=1
    let gm = -loop_180
    echo "gm_db_c$code = $&gm"
    if gm < gm_worst
      let gm_worst = gm
    end
  else
    let crossed = 0
    echo "no unity-gain crossing at code $code"
  end
end
if crossed = 1
  echo "pm_deg = $&pm_worst"
  echo "gm_db = $&gm_worst"
end
.endc
.end
