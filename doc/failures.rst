Design failures
===============

Each failure met while the circuit was designed, with its cause and its fix. Figures come
from schematic simulations at the corner named.

High-current state of the core
------------------------------

The first error amplifier loaded its PMOS second stage with an NMOS sink mirrored from the
ib_ota leg. An operating point at tt settled with vg near 0.2 V, vb at 1.15 V and va
clamped by Q1 at 0.75 V. The input pair's common mode was so high that nd2 could not fall
below the tail, and the tail current, scaled up with the legs, pulled both first-stage
outputs down. The sink, scaled the same way, then beat MP2. A sink copied from the va-side
input current and a diode on vg did not remove the state. The fix is a resistive
second-stage load (rhigh, 300 kohm): its current falls with vgo, so MP2 always wins in that
state. MP2 had also been sized at half the load devices' current density, which is now
corrected. The resistive load cost the supply rejection and was later replaced by a sink
that cannot outgrow MP2 there (see Core supply rejection).

Input pair out of saturation at slow_cold
-----------------------------------------

With 4u/8u loads and a 25u/14u pair, nd1 sat only 80 mV above the tail at ss, 1.08 V and
-40 C, and the OTA offset changed sign there, which bent VREF by 8 mV over temperature.
The loads were widened to 16u/4u (weak inversion, lower VSG) and the pair made 10u/34u
(same area, higher VGS), which leaves 0.22 V.

Trim switches weakening when hot
--------------------------------

The trim switches' gates are driven to VSS while their channels sit near VBE, so their
gate drive falls by 0.2 V from -40 to 85 C. With the n-well on VDD, five 20 um switches
grew from 240 to 1080 ohm each, R0 rose by 8% relative to R1, and VREF fell 15 mV above
27 C. Each bit's n-well is now tied to the top of its segment, which removes the body
effect, and the switches were widened in steps to 320 um (see the trim law below). The
remaining drift of the switches is part of the designed slope.

Core loop phase margin
----------------------

With a 4 pF Miller capacitor and a 20 kohm nulling resistor the first amplifier had 43 to
50 degrees at tt over codes 0 to 31, and 5.4 pF with 80 kohm brought it to 51.6 to 81.2
degrees (CI run of commit 3f552db). Its gain margin at slow_cold was only 4 dB, which the
reworked amplifier addresses (see Core loop gain margin below).

Trim law off at the slow and fast corners
-----------------------------------------

The procedure's law takes its two constants from the code sweep at typical. Swept at 27 C
at slow_cold (ss, 1.08 V), the same core sat 1.62 mV off that law at the worst code, against
the 0.5 mV that the design review allows. Fitted on its own, each corner's sweep follows the
law's shape within 0.07 mV, so it is the constants that move with the corner. Three attempts
were made:

1. One pass switch in series with every segment and one bypass switch across it, so the
   count of closed switches is the same at every code (1.62 mV at slow_cold). Kept.
2. The fixed part of R0 built from 71 trim units instead of four long units, because the
   ratio of long to short units moves by 1% between the resistor corners (1.15 mV at
   slow_cold, 0.57 mV at fast_hot). Reverted: the short units' temperature coefficient
   differs from the long units', and the trimmed nominal part's slope rose to 76 ppm/C at
   tt (``signoff sim`` of ``trim_tc`` with no samples).
3. The switches doubled to 320 um (1.07 mV at slow_cold with attempt 2). Kept, as it also
   raised the core loop's worst phase margin from 52.5 to 54.7 degrees.

The rest comes from the CTAT part, whose VBE moves by about 5 mV with the npn and resistor
corners. A one-reading law cannot see that, and it costs up to a fifth of the shift at the
end codes. With the design as it stands (``make code-sweep``) the miss is listed in
``signoff/pending``. The accuracy row, which trims every mismatch sample at every corner and
supply, is met.

Trimmed slope off centre
------------------------

The core was first sized to read 596 mV at code 16, as the plan's reach asked. Its least
slope sat at code 16, so a nominal part trimmed to code 17 or 18 gained 16 ppm/C a code of
PTAT slope (36.7 ppm/C at tt, 52.4 ppm/C at fast_hot). R3 was raised by two trim units, which
puts 600.0 mV and the least slope at code 16 together. The nominal part's trimmed slope is
now 20.3, 12.4 and 13.5 ppm/C at tt, slow_cold and fast_hot, and over eight mismatch samples
the worst fell from 86.4 to 56.8 ppm/C at tt.

OTA offset gain read from solver scatter
----------------------------------------

The offset bench first compared VBG with XMNA's threshold raised by 1 mV against VBG with
none, and read a gain of 6.5 at slow_cold. Two operating points of the same circuit can
differ by up to 1 mV of VBG at a relative tolerance of 1e-4, depending on where Newton
starts (601.6 and 600.9 mV in one hand run at slow_cold, where a 400 us transient from the
first settled at 601.8 mV), and tighter tolerances gave points 2 mV apart that a transient
could not start from. The bench now settles each of +5 mV and -5 mV with a 200 us
transient and reads 5.25 to 5.33 over the three corners (``make ota-offset`` at commit
eab4584).

The trim commands still read VREF from operating points. Those of the reworked circuit
converge directly and agree with a 400 us settled transient within 0.1 uV (``op_check``),
and the commands refuse a point that needed the transient fallback.

Mirror ratio drift
------------------

M1's drain sits at VBE while M3's sits at VBG, so over -40 to 85 C their VDS part by about
0.17 V, and with 8 um legs (an Early voltage near 46 V) I3/I1 drifted by 0.34 to 0.59%
over the three corners. Longer legs at the same W/L were tried first, in a copy of the
design whose R0 was built from trim units (``signoff sim`` of ``mirror_ratio`` and
``pm_core``). At 16 um the drift was 0.22 to 0.39% and the core loop's margin at
slow_cold fell to 44.6 degrees. At 32 um the drift was 0.14 to 0.18%, but the cold
operating point was no longer valid.

M3 now has a PMOS cascode whose gate is an NMOS source follower from va, so M3's drain
stays 30 to 80 mV above va. I3/I1 then holds within 0.05% over the range at every corner.
The drift had been hiding part of the core's PTAT excess, and with the cascode alone the
nominal part's trimmed slope rose to 56 to 63 ppm/C. R3 was raised to 20 long units and 9
trim units, and R0's fixed part to 4 long units and 3 trim units, which brings it back to
9 to 12 ppm/C with 600 mV at code 16.

Temperature sweep that did not converge
---------------------------------------

The trimmed sweep first ran from 85 C down to -40 C. Its first point was solved from scratch
at 85 C, and for one mismatch sample at tt no initial guess converged there. The sweep now
starts from a settled point at 25 C and runs out to each end in 5 C steps.

The loop sweep of the DC-solution bench (the mirror gates driven, the OTA output left open)
failed at slow_cold above a VSG of about 0.2 V, where the npn models carry picoamperes at
-40 C. At 1.08 V it now stops at a VSG of 0.3 V, where the whole macro draws 1.5 uA,
and elsewhere at 50 mV (hand runs of the bench's deck with the supply current printed).

The same sweep with the start-up held off (``loop_dc_core``) stopped near 240 mV of VSG at
tt once every simulation ran with an absolute tolerance of 0.1 pA, and on the extracted core
near 320 mV. It now runs on the schematic with 1 pA and completes at tt and fast_hot. At
slow_cold it still stops at 432.5 mV, and a 1e10 ohm shunt on every node, which lets it
finish, leaks as much as the legs carry there (Block benches).

Core supply rejection
---------------------

The first circuit read 37.2 to 37.4 dB from DC to 10 kHz against the 45 dB row (CI run of
commit 3f552db, schematic). The error amplifier's second stage was loaded by a resistor to
VSS, so above the core loop's bandwidth the mirrors' VSG followed VDD. Two current-sink
stages reached 56 to 60 dB at tt and fast_hot but did not start at slow_cold.

The second stage now drives vg against a sink copied from the va side's load through a
replica, which carries nothing when the legs run away, so the high-current state cannot
latch. Hand runs of ``psrr`` on the way, with the supply split between the blocks, showed
three further causes:

1. The sink's own output resistance tied vg to VSS as strongly as MP2's tied it to VDD:
   the mirror and amplifier together gave -43.7 dB at 10 kHz at tt. Cascoding the sink
   brought that part to -58 dB.
2. The off trim switches' gates sat at VDD, and their overlap and gate-bulk capacitance
   (about 1.3 pF in all) injected the supply ripple into R0's nodes, which the loop cannot
   reject: -38.6 dB at 10 kHz from this path alone. Moving the switches' n-wells to VDD
   removed only 2.6 dB, because the junctions then couple the same way. The switch gates
   now swing between VSS and a quiet rail of about 1.23 VBG, made by half a leg into an
   rppd load, which follows the core rather than the supply.
3. The trim switches' junction sizes in the schematic (as = 54 um2, ps = 672 um) were not
   what the drawn fingers give (61.55 um2 and 349.6 um). With the first circuit the
   extracted core read 2.3 dB lower than the schematic for that reason.

The loop's gain at 10 kHz sets what is left, so the compensation trades supply rejection
against gain margin (see below). With 11 pF and 41 kohm the worst point is 47.5 dB at
slow_cold.

Core loop gain margin
---------------------

With the new second stage and a 5.4 pF Miller capacitor the loop had 14.6 degrees of phase
margin at slow_cold, where the input pair's gm is highest. A sweep of the Miller
capacitor (7.6 to 12 pF), the nulling resistor (10 to 80 kohm) and MP2's current (one to
four times) left the gain margin at 5 to 9 dB, because the sink path's pole and the core's
own lag at vb (the trim switches hang about 3.6 pF on R0's nodes) pile up near 600 kHz.
Three changes brought it above 10 dB: a short-channel replica and sink, so that the sink
path is fast; an RC on va that matches R0's lag on vb, so that the core's two branches
move together; and 11 pF with a nulling resistor of 49 kohm (its comment said 41 kohm). Each
picofarad more costs about 0.2 dB of supply rejection at 10 kHz, which is why the capacitor
stopped there.

That circuit missed at two crossings of the ranges (``make crossings`` at commit eab4584,
schematic): PSRR read 43.98 dB at ss, 85 C and 1.08 V, and the gain margin 9.22 dB at ff,
-40 C and 1.32 V. Probes of the loop showed why. At ss and 85 C half of the supply error
that the loop must reject at 10 kHz was ripple at the sink's cascode source (sink_mid), let
through because the cascode gains only about 20 in this kit even at long L. At ff and -40 C
the replica sink, which copies the first stage's output around the Miller capacitor, held
the loop gain up near the phase crossover (about 800 kHz). Three changes were run at both
crossings (benches ``psrr`` and ``pm_core``, schematic):

1. A 30 kHz low-pass on the sink's gate, with the Miller capacitor at 8.7 pF and the nulling
   resistor at 73 kohm: PSRR 45.66 dB, but the gain margin 9.02 dB, because the larger
   resistor put the nulling zero below the -180 degree frequency.
2. A regulated sink cascode (XMG holds sink_mid at its own VGS and drives the cascode's
   gate) with 13.8 pF: PSRR 46.14 dB and gain margin 10.11 dB. It passed, with 0.11 dB to
   spare. The regulated node raised XMS's VDS and the second stage's current, which moved
   the nulling zero down to about 370 kHz at slow_cold.
3. The regulated cascode with 14.7 pF and 42 kohm: PSRR 45.69 dB and gain margin 10.80 dB,
   phase margins 72.8 degrees or more. The ripple at sink_mid fell from 4.7e-2 to 4.7e-3 V/V.
   At the sign-off corners it read PSRR 50.06, 47.33 and 51.32 dB and gain margins of 16.00,
   12.10 and 12.08 dB or more (tt, slow_cold, fast_hot).

The third is the circuit now (``make crossings`` at commit a0b755b meets both rows at every
crossing, Block benches). The capacitor alone could not meet both, because it moves the
loop gain at 10 kHz and the gain margin decibel for decibel.

The regulated cascode made two benches harder to solve. The first point of ``loop_dc``, at a
VSG of 0.8 V at slow_cold, no longer converged, and the bench now guesses ncas and
sink_mid there. On the 1 ms ramp of ``startup_ramp`` at slow_cold and tt, ngspice's step
had grown to 0.2 us when the amplifier was released, and it collapsed on the release's
edges, which take tens of nanoseconds. The step is now capped at 0.1 us on that ramp.

Start-up overshoot, collapse and stalls
---------------------------------------

The new amplifier has no pull-down of its own, so the start-up pulls the mirror gates
down instead of injecting into va. The way there, from hand runs of ``startup``,
``startup_resistive`` and ``make startup-mc``:

1. A pull-down of half the injector current overshot by 25 to 60 %, and once released
   the core could collapse to zero current: vq8, held up by the trim switches'
   capacitance, kept vb above va while the legs' current fell, so the amplifier cut the
   current further. The flag also floats once the core is at zero, so nothing kicks again.
2. Sensing Q1 instead of Q8 removed most of that lag from the release, and an RC on va
   that matches R0's lag on vb kept the two branches in step (2 to 8 % overshoot).
3. Holding the amplifier by tying nd2 to nd1 was not enough: a mismatched sample at
   slow_cold stalled in the resistive state in 3 of 12 runs, as the review's finding E1
   predicted, and biasing the sink above MP2 to prevent it brought back 20 to 50 %
   overshoot. The hold now opens MP2's source switch and turns the sink off; 30 of 30
   samples start at every corner.
4. The hold was released through one inverter, so MP2's switch closed before the sink's
   cascode turned on and the amplifier sourced current at the threshold: the loop bench
   found two more DC solutions at fast_hot. A second inverter with a higher trip point
   now releases the sink first.
5. The buffer's output rose to 0.9 V during the ramp at slow_cold while the core was still
   off, because its unbiased output device was on. It is held off with the amplifier.
6. On a 1 ms ramp the start-up released and kicked again while the supply passed 0.55 to
   0.7 V, far below the core's range. flag now has a hysteresis of a quarter of its sense
   current once released. Some chatter below the range remains, and the ramp rows count
   kicks once the supply is within 10 % of its final value.

Operating points that did not converge
--------------------------------------

Operating points from a nodeset on vg, va and vb alone failed at -40 C and at ss for codes
16 and 31, and a nodeset that also placed vq8, vbg and VREF converged for the first
circuit, but at slow_cold most benches still took ngspice's transient fallback, whose
point sat up to 1.6 mV off the settled circuit. In the reworked circuit the fallback's
point could even be a state of the start-up at 170 to 500 mV. Presetting every node from a
settled transient always converged, and presetting groups showed the cause: two rhigh
resistors with one node that has no DC path but a capacitor (the lag on va and the Miller
capacitor's nulling resistor). Replacing either one with an ideal resistor, in a hand run,
let every operating point converge directly, so the lag's capacitor now sits on va and its
resistor on VSS. The benches also guess the start-up's flag and kick and the trim rail,
and every simulation runs with an absolute tolerance of 0.1 pA and a 1e12 ohm node
shunt; with the default 1 pA some codes still failed at -40 C. The operating points now
agree with a 400 us settled transient within 0.1 uV at every corner (``op_check``).

Buffer cascodes out of saturation when hot
------------------------------------------

The first buffer biased its input cascodes from a diode stacked on the tail, so their gates
rose with the tail when hot while the load's diode node fell with the supply. At 85 C and
1.08 V the cascodes kept 39 to 51 mV against a VDS,sat near 132 mV, the open-loop gain fell
to 63 dB, the unity-gain frequency to 2.7 MHz and the supply rejection at 10 kHz to 48 dB
(``buf_ol`` and ``buf_cl`` at ss and ff, schematic). The tail now carries 9 uA through the
same 40u/1.5u pair, the load is 30u/1u in three fingers, and the cascode gates sit a fixed
step above a replica of the tail, so at 85 C and 1.08 V the cascodes keep 148 mV against
132 mV. Three other ways were tried. Cascode gates from the top rail, through a replica of
the load diode, made yp follow VDD, and Cc turned that into an error current at x (53 dB at
10 kHz). A longer pair (20u/3u and 30u/3u) cost 10 to 20 degrees of phase margin. A
30u/1.5u load raised its VSG by 20 mV and pushed the cascodes out of saturation again.

The kit's PMOS card bends above about 16 um per finger: a 30u/1u diode at 4.5 uA reads
0.475 V of VSG, and the same device in three fingers 0.378 V.

Buffer gain margin and step overshoot
-------------------------------------

With its cascode gates on a diode above the real tail, the first buffer had 6.4 to 6.7 dB
of gain margin in ``buf_cl`` at the three corners, and a 5 mV step overshot by 18 to 26 %,
because the input reached yp, and through Cc the output, by the tail. Biased from a
replica of the tail the margin rose to 13 to 17 dB, but an input step still moved the
cascode gates through the replica (5 to 8 % overshoot), so the replica's gate sees inp
through 120 kohm and 0.3 pF. A direct Miller capacitor from out to x, a capacitor on x, a
resistor in series with Cc and a capacitor on the cascode gates each cost gain margin.

Trim code written while VREF is in use
--------------------------------------

The first trim drivers moved each bit's pass gate one inverter after its bypass gate, so a
bit going from 1 to 0 opened R0 for that delay, and the 320 um switch gates pushed their
charge into R0 at once. Writing 16 to 15 swung VREF from 577.6 to 655.7 mV at tt and from
554.9 to 672.1 mV at slow_cold. Driving the gates from ideal sources showed that the gate
charge matters as much as the open R0: the two gates moving together with 2 ns edges gave
9.1 mV, the falling gate leading by 1 ns 6.3 mV and by 5 ns 24.9 mV, and 200 ns ramps up to
198 mV. Each bit now has two cross-coupled NOR gates, so a gate rises only once the other
gate of its bit has fallen, with edges near a nanosecond. Three attempts:

1. Inverters on VDD, one apart (the first drivers): 45 to 85 mV.
2. The NOR gates on VDD: 4.5 to 6.9 mV at the three corners, but the off gates then carry
   the supply ripple into R0 (see Core supply rejection).
3. The NOR gates' pull-ups on the quiet rail, with 5 pF on it: the five gates that rise
   draw their charge from the rail, which sags by about 0.3 V, and VREF moves by 29 to
   47 mV. With 20 pF (13,000 um2 of MIM) it moved by 10.7 to 17.0 mV, still over the
   project's 15 mV at slow_cold, so the 5 pF stays and the code is written before VREF is
   used.

Floating resistor bodies in the extraction
------------------------------------------

Magic leaves the body of each rppd as a node of its own, held only by a 1e15 ohm resistor.
With 161 such nodes an operating point of the whole macro took 14 s instead of 1 s, and
the start-up at slow_cold 3 min 48 s instead of 17 s. The kit's rppd model already holds
the body's capacitance to the substrate (633 fF in all, which Magic counted again), so the
simulated netlist merges each body into VSS.

Start-up overshoot at ff and -40 C
----------------------------------

At the crossing of ff, -40 C and 1.32 V the start-up overshoots: VREF peaks 24% above its
final value from the 10 us ramp and 31% from the resistive state (``make crossings``,
schematic). The three sign-off corners read at most 3.9%. While the start-up holds the
amplifier it pulls the mirror gates down, and the legs' current rises until Q1 conducts
and flag releases. At ff and -40 C the legs gain about 30% of current for 8 mV of gate
voltage, vb trails va by 40 to 60 mV behind R0's lag when flag releases, and the amplifier
then drives the legs past their settled current before vb catches up. Hand runs of the
crossing's decks, with one change each:

1. The release threshold XMN2 at 1/20 and 1/16 of ib_start instead of 1/10: 24.0% and
   24.0%, no change, because Q1 conducts only once va is near VBE.
2. The late inverter's pull-down four times stronger (l = 1 um): 20.5%.
3. The pull-down on vg at half its rate (XMPD1 and XMPD2 at 16 um): 12.8% from the ramp.
   At a third of its rate, 7.6% from the ramp and 9.0% from the resistive state, but the
   start-up at ss, -40 C and 1.08 V then takes 35.0 us instead of 16.8 us. At a quarter,
   6.4% from the ramp.
4. A third of the rate with the stronger late inverter: 3.2% from the ramp and 5.1% from the
   resistive state at ff and -40 C, 6.2% from the resistive state at ff, 85 C and 1.08 V,
   and 34.7 us at ss, -40 C. A quarter of the rate with it: 2.7% from the ramp and 42.8 us
   at ss, -40 C.

5. Attempt 4 over the sign-off rows, the crossings and 30 mismatch samples, with the third
   of the rate made from six 0.5u/8u devices in series (the kit's models are not stated
   beyond 8 um), on the previous amplifier. It rises once at ff, -40 C and 1.32 V (2.9%
   from the ramp, 3.8% from the resistive state), but the six short devices pull more
   slowly than the two 24 um ones of the hand run: the start-up takes 47.4 us at slow_cold,
   51.5 us at ss, 85 C and 1.08 V, and up to 51.45 us over the slow_cold samples. At
   fast_hot both changes raise the overshoot, to 10.9% from the ramp and 12.3% from the
   resistive state over the samples, and 1 ms ramps overshoot by 5 to 6% while VDD is still
   below 1 V.

The pull-down's current comes from a PMOS whose gate is on VSS, so it is 2.8 times larger
at ff, -40 C and 1.32 V than at ss, -40 C and 1.08 V (3.2 and 1.16 uA 2 us after the
ramp). No rate of the pull-down keeps the slow corner's start-up within 50 us and the fast
one's overshoot within 10%. The cell is unchanged. With the amplifier of commit a0b755b the crossing reads
20.1% from the ramp and 29.1% from the resistive state (``make crossings``), and the miss is
listed in ``signoff/pending``.

Resistive-state bench off its state at the crossings
----------------------------------------------------

The resistive-state bench first held the mirror gates at a VSG taken from the supply
(0.44 V at 1.08 V, 0.32 V at 1.32 V), which stands in for temperature only at the three
sign-off corners. At ff, 85 C and 1.08 V it held the legs far above their settled current
(va 0.59 V, vb 0.65 V) and at ff, -40 C and 1.32 V nearly off (va 75 mV), so the crossings
read 58 to 74% of overshoot from states that are not the resistive state. The bench now
holds the gates on a diode copy of M1 that carries 0.4 uA, which puts va at 0.19 to 0.34 V
at every crossing.

Operating point on the start-up's saddle at a crossing
------------------------------------------------------

With the schematic core at ss, -40 C and 1.08 V, the operating points of ``psrr``,
``pm_core`` (code 16) and ``op_check`` landed on a state in which flag is low and the
pull-down is starved (va 0.28 V, vg 0.61 V, VREF held at 0 V). It is not stable: the
transient of ``op_check`` leaves it and settles at 599.39 mV. The benches' initial guesses
now also place the pull-down's gate (0 V) and the sense diode (VDD - 0.45 V), which gives
the settled point there (hand run of the ``op_check`` deck). The ``state_*`` rows would
fail any bench whose operating point lands on it.


Model benches that found false states
-------------------------------------

The model bench first read the amplifier's offset with its output on a voltage source and
the input difference swept, and the mirror's ratios with its gate voltage swept. Each
sweep began from an operating point solved from scratch, and at -40 C those points fell
back to ngspice's transient operating point. A servo in the bench, which sets vb - va so
that M1 carries the core's current, replaced both sweeps with one operating point. Left
unbounded, the servo found a state with vb near 100 V. With the start-up in the bench and
va held by a source, it found another with flag low and the mirror gates pulled to VSS,
because the start-up's reference leg grows with the gates' drive while its sense npn does
not. The servo is now bounded to 10 mV, and that bench leaves the start-up out and holds
flag, kick and late at their settled levels (model bench, all three corners).

Unit counts of the npn array
----------------------------

With 2 and 16 npn units, Q1's two units alone gave about 8.5 mV of untrimmed spread a
sigma, and the trim yield on the model was 996 of 1000. At 4 and 32 units the current
density in Q1 halves, so VBE falls by VT ln 2 and the nominal part read 587.4 mV at code
16 with R1 and R3 unchanged (``trim_tc`` at tt, schematic core). R1 and R3 were both
raised by about 4%, to 37 long and 1 short units and 21 long and 6 short, which keeps
their ratio and puts code 16 back near 597 mV. A scan of R3's short units from 5 to 9 gave
nominal trimmed slopes of 7.7 to 34.2 ppm/C over the three process corners; the code that
the procedure picks moves the slope by about 14 ppm/C a step, so the scan is not smooth.
R3 later lost one more short unit (see Trimmed slope over mismatch).

Supply rejection at every code and noise at the hot slow corner
---------------------------------------------------------------

At ss, 85 C and 1.08 V the supply rejection fell with the code, to 42.4 dB at code 31, and
the noise at 10 kHz read 1.10 uV/rtHz (``psrr`` and ``noise``, schematic, the core at 4
and 32 units). The loss was there at DC already (45.8 dB at code 31). M3's cascode took
its gate from a follower on va, and near 85 C VBG rises above va, so the cascode left
saturation and M3's output conductance (2.75 %/V) differed from M1's (1.98 %/V). The trim
rail was not the path: holding it still changed almost nothing. Splitting the supply
between blocks, as for the first circuit, gave contributions of +-60 dB that cancel unless
every device on vg stays with the amplifier. The legs now have cascodes on one bias and
rppd source resistors of about 55 mV; the amplifier's loads are 16u/8u, its replicas match
them, and MP2 and the sink carry four times the tail. Attempts that missed on the way
(``psrr``, ``pm_core`` and ``noise``, schematic):

1. A 0.5u/8u diode for the cascode bias set vcas too low, the cascodes entered triode and
   PSRR fell to 39.3 dB at ss, 85 C, 1.08 V and code 31. A 1u/8u diode fixed it.
2. Replicas of 4 um gained 1.5 dB of PSRR and lost 0.9 dB of gain margin at fast_cold
   through their gate capacitance on nd1.
3. 2 pF on the sink's gate with longer sink devices put a pole near 700 kHz.
4. An RC low-pass of 1 to 2 Mohm and 4 to 8 pF on the sink's gate removed a noise hump at
   100 kHz and raised the gain margin to 16 to 18 dB, but with the source resistors the
   operating point fell back to ngspice's transient fallback at fast_cold and at ss,
   85 C, 1.08 V and code 31.
5. Loads of 8u/8u gave 0.944 uV/rtHz at slow_hot against 0.932 with 16u/8u, and 32u/8u
   0.814 against 0.805 with 1.9 dB less gain margin.
6. MP2 and the sink at four times the tail made the start-up overshoot by 51% at tt,
   because the hold released the sink on kick and MP2 only on late. A 0.5 pF capacitor on
   the sink's cascode gate now delays the sink until MP2 is released.
7. 5 to 10 pF from vg to VDD gained 1.5 to 2.5 dB at 1 MHz but slowed the start-up at tt
   from 12 to 28 us and cost 1 dB of gain margin.

Buffer at light loads
---------------------

The buffer's gain margin fell from 13.9 dB at 10 pF to 7.7 dB at 0.5 to 1 pF: the mirror
side's signal reached x unfiltered and the loop gain stayed near -6 dB up to 100 MHz.
A capacitor on the mirror side's cascode source, equal to the compensation capacitor, and
an RC from x to VDD now give 14.2 dB or more from 0 to 10 pF at five corners (``pm_buf``,
schematic). On the way (``pm_buf`` and ``buf_cl`` at fast_cold and fast_hot):

1. The matching capacitor alone: 14 dB at light loads, but 9.4 dB at 10 pF, because the
   output stage's resonance near 20 to 30 MHz peaked by about 4 dB.
2. The matching capacitor at 0.3 to 0.7 of the compensation capacitor: 7.7 to 8.8 dB at
   10 pF.
3. A halved output device, a fourth sink unit, or both capacitors at 5.4 pF: under
   1.5 dB each.
4. The RC at x alone: 18 to 24 dB at 10 pF, 10.0 to 12.3 dB at 0.5 pF.
5. A 0.3 ratio with 31 kohm and 1 pF: 13.9 dB everywhere, but a 5 mV step overshot by 12 to
   14% through a slow pole-zero pair.
6. The full ratio with 47 kohm and 2 pF: 15.2 dB, but 39 to 46% overshoot when the
   start-up's hold released the buffer, because the pair, steered to one side, let one
   cascode turn off. Bleeds of 0.4 uA on both cascode sources keep them on; at 2 um width
   the DC-solution sweep stopped at slow_cold, so they are 1 um wide.

Trimmed slope over mismatch
---------------------------

The 30-sample row ran 57.8 to 64.0 ppm/C against the 50 ppm/C stretch goal. ``tc_terms``
sets one device at a time one sigma off and trims the error out at 27 C, and the slope
left over is that term's share. On the circuit with the new amplifier and mirror the
terms were, in ppm/C a sigma at tt: mirror 10.8 (M2 alone 6.9, its source resistor 5.4),
pair 9.1, first-stage loads 7.5, buffer 4.3, resistors 2.8; 16.8 in all. Attempts, each
checked with ``trim_tc`` over 30 samples at three corners (tx_core extracted):

1. M1 to M3 at four times their area (64u/16u) and their source resistors at 4u/320u: the
   mirror's share fell to 4.6 ppm/C, but the gate capacitance on vg cut the core loop's
   gain margin to 11.0 dB at fast_cold and stretched the start-up at slow_cold to 45 us.
   At 2.25 times (48u/12u) the share is 5.9 ppm/C with 14.4 dB.
2. The input pair at twice its area (20u/34u): 6.4 ppm/C, but the gain margin fell to
   9.4 dB at fast_cold. With the tail at a quarter leg it is back at 12.2 dB, and noise at
   slow_hot is 0.83 uV/rtHz. With attempts 1 and 2 the worst sample still read 64.9 ppm/C
   (slow_cold, sample 21), against 65.5 before: that sample's terms add up in one
   direction, and the nominal part's slope after an ideal trim was -19.8 ppm/C at
   slow_cold, -7.0 at tt and -7.8 at fast_hot.
3. R3 one short unit lower (21 and 5), which moves the trimmed slope about 10 ppm/C towards
   PTAT: the worst sample reads 47.1 ppm/C (slow_cold, sample 21), and every sample meets
   the stretch goal.

DC-solution sweep that stopped
------------------------------

The ``loop_dc`` DC sweep stopped on Q1 or Q8 (``timestep too small``) at a different VSG
for each corner and each small change of the circuit: at 545 mV at slow_cold with the
drawn core, at 450 mV at slow_hot with the new tail. More iterations a point, a 1 or 2 mV
step, a looser absolute tolerance and a larger gmin each passed one corner and failed
another. The bench now ramps the gate voltage by a 3 ms transient with its step held to
1 us, which passes at every corner; the capacitance on vg then draws about 3 nA, which
moves the crossing by 10 to 20 mV.

Model bench's core deck at -15 C
--------------------------------

One slow_cold sample of thirty (sample 6) needed the transient fallback at -15 C in the
model bench's core deck, whose operating points are each solved from scratch with the
mirror's new cascode bias and the trim drivers' latches in it. Other guesses for the trim
rail or the cascode bias converge there, and the bench now tries them in turn.

Start-up at five corners
------------------------

The start-up of 'Start-up overshoot at ff and -40 C' sets its pull-down by a PMOS whose gate
is on VSS, so its rate follows supply and process. On the core with 4 and 32 npn units, with
the leg cascodes and the new amplifier, it meets every start-up row at the five corners but
one: a 1 ms ramp overshoots at fast_cold by 26.3% at code 0 (7 of 45 ramps above 10%, the
worst three at fast_cold and the rest at tt and slow_cold on the 1 ms ramp). While the
supply is between 0.66 and 0.82 V the sense npn has no headroom, so flag cannot release,
and the pull-down, which nothing opposes while the amplifier is held, takes vg to 70 mV. The
legs then run far above their settled current, VBG reaches 733 mV, and the buffer, whose
hold does not act at that supply, takes VREF to 702 mV before the release at 0.82 V. Two
designs replaced the cell and were not kept.

1. A servo on a fast replica of the va branch, with the amplifier and flag released in
   order (commit 45defbd). On the 4 and 32 unit core the core stayed in its zero state at
   tt, slow_cold, slow_hot and fast_cold (R0 dropped 0.02 mV at slow_cold), the pull-down was
   not cut off (3.4 uA at fast_cold), and the swept loop had three DC solutions at tt.
2. A servo on a half-leg replica of the va branch, a diode of half a leg on vg while kick is
   high, a supply check on the release (a quarter leg into 0.1 V and a VBE against a
   reference at 0.9 of its current), and MP2 and the sink released together from a slow
   three-stage late chain (commit fbb244d and the edits after it). Every start-up row was
   met on the nominal part at the five corners, with at most 8.7% from a 1 ms ramp at
   fast_hot, once two faults were mended: the injector read 4.58 nA at fast_hot, because
   the thin-oxide NMOS threshold is 0.15 V at ff and 85 C and the stacked switch's middle
   node rose to only 32 mV (two PMOS that lift the middle nodes to VDD once kick falls
   brought it to 0.31 nA), and the Q8 array stalled ngspice on two ramps (a charge
   tolerance of 1e-16 C mended it). Two faults were not mended.

   * Over 30 mismatch samples at each corner, 34 of 150 starts stayed in the servo's state
     (R0 dropped 17 to 34 mV), the same six samples at every corner. The supply check's
     mirror is one npn13G2 against one, and the kit draws each instance's area with 10%
     sigma, so its 0.9 ratio left about one sigma. With four units a side and the
     reference at 0.5 of the current by geometry (250 kohm of headroom), 30 samples at tt
     and 30 at slow_hot all started, but the check released too early and a 1 ms ramp
     overshot by up to 20.1% at fast_cold (11.4% at tt with 400 kohm). At 0.7 the 1 ms
     ramps read up to 9.9% with 250 kohm and 7.7% with 400 kohm, but with 400 kohm one
     slow_cold sample of 30 stayed in the servo's state (fast_cold passed 30). With
     600 kohm slow_cold never released.
   * The Newton solution of the released circuit did not converge at any corner, with or
     without a guess for every start-up node, so every small-signal bench fell back on
     ngspice's transient operating point, which left the core 4 mV off its settled R0
     drop. Holding kick, late and kickb at their released levels by sources made it
     converge to the settled state (the sources carried below 1 nA), and late taken from
     kickb instead of its own chain made it converge at tt and fast_cold but not at
     slow_cold, where it found a held state instead. The cause was not found.

The cell of commit a74397f is kept, and the 1 ms ramps at fast_cold are listed in
``signoff/pending``. A design that serves both ends must hold the legs near their settled
current whatever the supply while the sense lacks headroom, and decide the release from
matched MOS devices or from npn arrays large enough for the kit's area spread.
