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
corrected.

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

With a 4 pF Miller capacitor and a 20 kohm nulling resistor the core loop had 43 to 50
degrees at tt over codes 0 to 31. The capacitor is now 5.4 pF and the resistor 80 kohm,
whose zero near 1 MHz adds phase lead. The margin is now 51.6 to 81.2 degrees over the
corners and codes 0 and 31 (CI run of commit 3f552db), lowest at slow_cold and code 0, so
that corner has little to spare.

Operating points that did not converge
--------------------------------------

Operating points from a nodeset on vg, va and vb alone failed at -40 C and at ss for codes
16 and 31, and ``.option rshunt`` fixed some cases and broke others. A nodeset that also
places vq8, vbg and VREF converged at every corner, temperature, supply and code of a
162-case sweep, and every bench now uses it. The benches still print the core's state, so
a wrong convergence fails a row.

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
transient and reads 5.22 to 5.29 over the three corners.

The trim commands still read VREF from operating points, so their figures carry this
scatter. It has not been measured over the samples.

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

Core supply rejection
---------------------

The worst PSRR from DC to 10 kHz is 37.2 to 37.4 dB over the three corners against the
45 dB row (CI run of commit 3f552db, schematic). The buffer passes VBG through, so the miss is the
core's. The resistive second-stage load returns vg to ground, so above a few kHz the
mirrors' VSG follows VDD only through the core loop, whose gain falls with frequency. Three
attempts were made:

1. The resistive load itself, which replaced an NMOS sink that let the core settle in a
   high-current state (see above). It met every other row but left PSRR near 34 dB.
2. An NMOS current-sink second stage whose gate is RC-filtered from the first stage, with
   a pull-down against the zero state.
3. The same, reworked with a pull-down on vg in the start-up and a 7.3 pF Miller
   capacitor.

Attempts 2 and 3 reached 56 to 60 dB at tt and fast_hot, but at slow_cold the start-up did
not release the core (35 kicks in one run). Neither sink stage was kept, and the row
stays open in ``signoff/pending`` with its best figure.
