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

Trim law off at the slow and fast corners
-----------------------------------------

The procedure's law takes its two constants from the code sweep at typical. Swept at 27 C
at slow_cold (ss, 1.08 V), the same core sat 1.62 mV off that law at the worst code, against
the 0.5 mV that the design review allows. Fitted on its own, each corner's sweep follows the
law's shape within 0.07 mV, so the constants move with the corner. The fixed part of R0 was
four long resistor units against short trim units, and the ratio of the two moves by 1%
between the resistor corners because their heads differ. Three changes were made and kept:

1. One pass switch in series with every segment and one bypass switch across it, so the
   count of closed switches is the same at every code (1.62 mV at slow_cold).
2. The fixed part of R0 built from 71 trim units, so R0 over the unit holds across the
   resistor corners (1.15 mV at slow_cold, 0.57 mV at fast_hot).
3. The switches doubled to 320 um (1.07 mV at slow_cold, 0.46 mV at fast_hot).

The rest comes from the CTAT part, whose VBE moves by about 5 mV with the npn and resistor
corners. A one-reading law cannot see that, and it costs up to a fifth of the shift at the
end codes. The miss at slow_cold stays open in ``signoff/pending``. The accuracy row, which
trims every mismatch sample at every corner and supply, is met.

Core loop phase margin
----------------------

With a 4 pF Miller capacitor and a 20 kohm nulling resistor the core loop had 43 to 50
degrees at tt over codes 0 to 31. The capacitor is now 5.4 pF and the resistor 80 kohm,
whose zero near 1 MHz adds phase lead; the margin is 70 to 82 degrees at every corner.

Operating points that did not converge
--------------------------------------

Operating points from a nodeset on vg, va and vb alone failed at -40 C and at ss for codes
16 and 31, and ``.option rshunt`` fixed some cases and broke others. A nodeset that also
places vq8, vbg and VREF converged at every corner, temperature, supply and code of a
162-case sweep, and every bench now uses it. The benches still print the core's state, so
a wrong convergence fails a row.

Temperature sweep that did not converge
---------------------------------------

The trimmed sweep first ran from 85 C down to -40 C. Its first point was solved from scratch
at 85 C, and for one mismatch sample at tt no initial guess converged there. The sweep now
starts from a settled point at 25 C and runs out to each end in 5 C steps.

The loop sweep of the DC-solution bench (the mirror gates driven, the OTA output left open)
failed at slow_cold above a VSG of about 0.2 V, where the npn models carry picoamperes at
-40 C. It now stops at VDD - 0.25 V, where the whole macro draws 2.5 nA at slow_cold
(a hand run of the bench's deck with the supply current printed).

Core supply rejection
---------------------

PSRR at 10 kHz is 30 to 33 dB against the 45 dB row, although it is 55 dB at DC. The
resistive second-stage load returns vg to ground, so above a few kHz the mirrors' VSG
follows VDD only through the loop, which has 28 dB of gain at 10 kHz. This is open; the
row stands in ``signoff/pending`` with its best figure.
