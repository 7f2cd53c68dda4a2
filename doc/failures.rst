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
effect, and the switches are 40 um wide. The remaining drift of the switches is part of
the designed slope.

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

Core supply rejection
---------------------

PSRR at 10 kHz is 30 to 33 dB against the 45 dB row, although it is 55 dB at DC. The
resistive second-stage load returns vg to ground, so above a few kHz the mirrors' VSG
follows VDD only through the loop, which has 28 dB of gain at 10 kHz. This is open; the
row stands in ``signoff/pending`` with its best figure.
