* Texora supply rejection at VREF

.include benches/cells.inc
.param code=16 vstart={vdd} tramp=10u
.include benches/frame.inc
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={guess_vg} v(xdut.xref.va)={guess_va} v(xdut.xref.vb)={guess_va} v(xdut.xref.vq8)={guess_vq8} v(xdut.xref.vbg)={guess_vbg} v(vref)={guess_vbg} v(xdut.xref.flag)={vdd} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={vdd-0.45} v(xdut.xref.vtrim)=0.74

.control
set num_threads=1

* core state
op
let vr0_mv = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
let vref_mv = v(vref)*1000
echo "vr0_mv = $&vr0_mv"
echo "vref_mv = $&vref_mv"

* supply to VREF and to vbg, DC to 1 MHz
alter Vsup acmag=1
ac dec 20 1 10meg
let rej = -db(v(vref))
let rej_vbg = -db(v(xdut.xref.vbg))
meas ac psrr_db min rej from=1 to=10k
meas ac psrr_1meg_db find rej at=1meg
meas ac psrr_vbg_db min rej_vbg from=1 to=10k
meas ac psrr_vbg_1meg_db find rej_vbg at=1meg
let buf_gain = db(v(vref)/v(xdut.xref.vbg))
meas ac buf_gain_10k_db find buf_gain at=10k

* the PSRR curve for the datasheet plot, into the run's folder (tools/plot_datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rej
.endc
.end
