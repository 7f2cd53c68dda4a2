* Supply, trim pins at a code and the VREF load of the macro benches
* A deck sets code, vstart and tramp before it includes this frame, or takes them from the run.

Vsup vsup 0 DC {vdd} AC 0 PWL(0 {vstart} {tramp} {vdd})
Rsup vsup vdd 1
* Drive the trim pins from the ramped supply, as a register on the same rail would.
ET0 p0 0 vsup 0 {floor(code/1)-2*floor(code/2)}
RT0 p0 t0 1k
ET1 p1 0 vsup 0 {floor(code/2)-2*floor(code/4)}
RT1 p1 t1 1k
ET2 p2 0 vsup 0 {floor(code/4)-2*floor(code/8)}
RT2 p2 t2 1k
ET3 p3 0 vsup 0 {floor(code/8)-2*floor(code/16)}
RT3 p3 t3 1k
ET4 p4 0 vsup 0 {floor(code/16)-2*floor(code/32)}
RT4 p4 t4 1k

* Size the square MIM load from cload with the kit's 1.5 fF/um2 and 40 aF/um, so 10 pF is
* 81.6 um a side. The cap corners scale it by 0.9 and 1.1 as they would a real capacitor.
.param cload=10p
.param cload_side={(sqrt(0.0256+6*cload*1e15)-0.16)/3*1e-6}
XCL vref 0 cap_cmim w={cload_side} l={cload_side}

* Initial guesses for the settled core. They take the supply for temperature (1.08 V for
* -40 C, VBE near 0.74 V; 1.32 V for 85 C, VBE near 0.56 V), which holds at tt, slow_cold
* and fast_hot only. At slow_hot and fast_cold the guess for va is 0.19 V off, and the
* operating points still converge from it.
.param guess_va={0.65-0.75*(vdd-1.2)}
.param guess_vq8={guess_va-0.0555-0.096*(vdd-1.2)}
.param guess_vg={vdd-0.55}
.param guess_vbg={0.6+0.0025*(code-16)}
