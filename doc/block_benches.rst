Block benches
=============

These benches check single findings of the design review outside the sign-off rows. You
run them with ``make blocks`` or one target at a time, and ``make startup-mc`` and
``make crossings`` run the longer sweeps. Every figure below was run through ``signoff sim``,
as the make targets run it, on the circuit and benches of commit 66be7e1 (2026-12-26), at
each corner's own supply and temperature unless the table says otherwise.

The benches that ``signoff/texora.toml`` runs for the make targets simulate tx_core from
its extracted layout and the other blocks from their schematics. ``make ota-offset`` and
``make loop-dc-core`` run on the schematic, because the offset bench shifts a device of
tx_core by name and the held-off loop sweep does not converge on the extracted core.
``make startup-mc`` and ``make crossings`` use configurations of their own in
``benches/``, which simulate every block from its schematic.

Model parameters
----------------

The model bench (``model`` in ``signoff/texora.toml``) takes the Verilog-A model's
parameters from block benches at the run's own corner. tx_core's nodes are driven by
sources: a sweep of va gives Q1's VBE against its current once R1A's current (read at 0.1 V)
is taken away, a sweep of vq8 with vb following it gives Q8's, and R0 is read from Q8's
source current with and without the running core's drop across it, at codes 0, 16 and 31.
The bench current is 1 uA at 27 C, PTAT. VBE is fitted to vg - (vg - VBE0) T/T0 - eta VT
ln(T/T0) at six temperatures. The mirror, amplifier and buffer are held at the core's
levels, with a servo in the bench that sets the amplifier's input so that M1 carries the
core's current, at -40, 27 and 85 C and at 1.08 and 1.32 V. The figures below are from the
CI run of commit 66be7e1.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBE0, Q1 / Q8
     - Fit residual
     - R1A / R3
     - R0 at code 16, step
     - I3/I1
     - Offsets, amplifier / buffer
     - Model error
   * - tt
     - 646.99 / 591.89 mV
     - 0.029 mV
     - 367.38 / 212.19 kohm
     - 52.045 kohm, 583.8 ohm
     - 0.998764
     - 81.6 / -4.0 uV
     - 0.065 mV
   * - slow_cold
     - 654.93 / 599.86 mV
     - 0.028 mV
     - 403.81 / 233.20 kohm
     - 57.178 kohm, 634.7 ohm
     - 0.998683
     - 106.9 / -64.5 uV
     - 0.344 mV
   * - fast_hot
     - 640.89 / 585.72 mV
     - 0.029 mV
     - 330.95 / 191.17 kohm
     - 46.965 kohm, 532.9 ohm
     - 0.998883
     - 58.8 / 45.7 uV
     - 0.372 mV

R0 at code 16 lies within 0.005 of a step of the straight line through codes 0 and 31 at
every corner, so the switches add the same resistance at every code. The model's error is
largest at 85 C at slow_cold and fast_hot.

Trim law against the code sweep
-------------------------------

``make code-sweep`` steps tx_core through all 32 codes at 27 C at each corner's supply and
fits the procedure's law to the sweep. The residual is the largest distance, over all
codes, between the sweep and the law, both taken through the reading at code 16. The
design's constants (CTAT part 0.3531 V, r16 92.12) were fitted at tt on an earlier circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Own fit (CTAT, r16)
     - Residual of own fit
     - Residual of the design's law
     - Step
   * - tt
     - 0.3524 V, 91.67
     - 0.046 mV
     - 0.388 mV
     - 1.97 to 3.78 mV
   * - slow_cold
     - 0.3540 V, 93.01
     - 0.040 mV
     - 0.737 mV
     - 1.96 to 3.72 mV
   * - fast_hot
     - 0.3556 V, 89.38
     - 0.111 mV
     - 1.174 mV
     - 1.99 to 3.84 mV

The law's shape holds at every corner, but its constants move with the corner, so the
0.5 mV bound is met at tt only. Fitting the constants again at tt (0.3523 V, 91.68) would
give 0.046, 1.145 and 0.755 mV, no better at the worst corner. The miss is listed in
``signoff/pending``.

OTA offset gain
---------------

``make ota-offset`` shifts the threshold of one input device by plus and minus 5 mV and
reads the change of VBG, each point settled by a transient.

=========  ===========
Corner     Gain to VBG
=========  ===========
tt         5.288
slow_cold  5.327
fast_hot   5.247
=========  ===========

Buffer
------

``make buf-ol`` breaks tx_buf's loop and loads it with 10 pF. At ss, 85 C and 1.08 V, the
crossing where the first buffer's cascodes left saturation, they keep 148 mV against a
VDS,sat of 132 mV (``make crossings``).

=========  ==========  ================  ==============
Corner     DC gain     Unity-gain freq.  Tail VDS
=========  ==========  ================  ==============
tt         73.9 dB     5.06 MHz          369 mV
slow_cold  75.5 dB     5.29 MHz          289 mV
fast_hot   71.7 dB     5.02 MHz          445 mV
=========  ==========  ================  ==============

``buf_cl`` closes the loop on 10 pF. At the crossings below it reads 89.0 to 95.0 degrees
of phase margin, 13.4 to 16.5 dB of gain margin, an offset of -0.11 to 0.15 mV and a 5 mV
step settled within 407 to 558 ns. Over 100 mismatch samples at tt (``signoff sim
signoff/texora.toml buf_cl --corner tt --samples 100``) the offset reads -1.90 to 2.71 mV,
with a sigma of 0.86 mV. The trim reads VREF, so the procedure takes the offset out at 27 C
with the core's own error.

Mirror ratio over temperature
-----------------------------

``make mirror-ratio`` reads I3/I1 from the mirror's own devices in the whole macro at -40,
27 and 85 C. M3's cascode holds its drain near M1's, which follows VBE.

=========  ==========  =========  =========
Corner     -40 C       27 C       85 C
=========  ==========  =========  =========
tt         0.99850     0.99879    0.99869
slow_cold  0.99835     0.99866    0.99843
fast_hot   0.99870     0.99895    0.99888
=========  ==========  =========  =========

The ratio moves by 0.03% at most over the range.

DC solutions of the core
------------------------

``make loop-dc`` breaks the core loop at the mirror gates, sweeps the gates' VSG from 0.8 V
down and counts the points where the current that the amplifier and the start-up draw from
the gates changes sign. The sign-off row ``dc_solutions`` holds the count to one with the
start-up live. ``make loop-dc-core`` runs the same sweep with the start-up held off (no
pull-down, the amplifier released), which shows the core's own states (design review D9).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up live
     - Start-up held off
   * - tt
     - 1, at a VSG of 457.5 mV
     - 1, at 457.5 mV (swept to 50 mV)
   * - slow_cold
     - 1, at 520 mV (swept to 300 mV)
     - not counted: the sweep stops at 430 mV
   * - fast_hot
     - 1, at 387.5 mV
     - 1, at 387.5 mV (swept to 50 mV)

At slow_cold the held-off sweep fails at a VSG of 430 mV, where the npn carry picoamperes
at -40 C, with absolute tolerances of 0.1 and 1 pA. With a 1e10 ohm shunt on every node it
completes and finds 3 sign changes (520, 427.5 and 315 mV), but the shunts' 100 pA is of the
order of the legs' current there, so that count is not taken as a result. The held-off
sweep runs with an absolute tolerance of 1 pA, as 0.1 pA stops it near 240 mV at tt.

Operating points against a settled transient
--------------------------------------------

``op_check`` (``signoff sim signoff/texora.toml op_check --corner ...``) takes VREF at
code 16 from the operating point and again at the end of a 400 us transient that starts
from it. The trim commands read VREF from operating points of the same circuit.

=========  ==============  ============  ===========
Corner     Operating pt.   After 400 us  Difference
=========  ==============  ============  ===========
tt         598.02 mV       598.02 mV     0.062 uV
slow_cold  600.02 mV       600.02 mV     0.006 uV
fast_hot   595.22 mV       595.22 mV     0.005 uV
=========  ==============  ============  ===========

At the crossings below the difference is at most 0.10 uV.

Trim drivers
------------

``make trimdrv-static`` holds codes 0, 15, 16 and 31 for 30 us each and reads the quiet
rail, the switch gates' levels and the drivers' own supply current over the last 10 us
of each code.

=========  ===========================  ===========================  ============
Corner     Rail at codes 0/15/16/31     Drivers' current, 15/16/31   Level error
=========  ===========================  ===========================  ============
tt         703, 737, 740, 797 mV        0.29, 0.44, 0.23 nA          1 uV
slow_cold  776, 732, 734, 776 mV        0.01, 0.04, 0.001 nA         14.4 uV
fast_hot   680, 728, 732, 802 mV        19.1, 11.3, 21.7 nA          11.2 uV
=========  ===========================  ===========================  ============

Code 0's window reads 0.84, 906 and 8.8 nA of driver current, because it overlaps the
start-up, which lasts until about 30 us at slow_cold.

The code-change transient runs in the sign-off (``code_change``). Its figures and the
rule that follows from them are in the README, under Trimming a part.

Start-up over mismatch
----------------------

``make startup-mc`` runs the 10 us ramp and the start from the resistive state over 30
mismatch samples at each corner, from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp: settling
     - Ramp: peak above final
     - Resistive: settling
     - Resistive: peak above final
     - Kicks
   * - tt
     - 11.6 to 13.0 us
     - 0.25 to 6.81%
     - 4.6 to 6.5 us
     - 0.37 to 11.43%
     - 1 in every run
   * - slow_cold
     - 18.6 to 21.3 us
     - 0.04 to 4.89%
     - 5.6 to 9.0 us
     - 0.08 to 6.20%
     - 1 in every run
   * - fast_hot
     - 9.2 to 11.5 us
     - 1.01 to 7.79%
     - 6.9 to 8.2 us
     - 1.24 to 12.65%
     - 1 in every run

Every sample reaches the settled core (the drop across R0 reads 38.5 to 70.4 mV at the
end). Two samples overshoot by more than 10% from the resistive state, 11.4% at tt and
12.6% at fast_hot, which is listed in ``signoff/pending`` with the start-up's miss at the
crossings.

Crossings
---------

``make crossings`` runs each block's shortest benches, from the schematic, at the crossings
that the ranges allow beyond the three sign-off corners: ss at -40 C and 85 C and ff at
85 C, all at 1.08 V, ff at -40 C and 1.32 V, and the passives (res, cap, hbt) at the corner
opposite the MOS.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSRR to 10 kHz
     - Core PM / GM
     - Buffer PM / GM
     - Start-up, 10 us ramp
     - Peak, ramp / resistive
     - Op. point error
   * - ss, -40 C, 1.08 V
     - 47.8 dB
     - 90.0 deg / 12.1 dB
     - 96.8 deg / 14.4 dB
     - 20.1 us
     - 0.1% / 0.2%
     - 0.02 uV
   * - ss, 85 C, 1.08 V
     - 45.7 dB
     - 72.8 deg / 15.5 dB
     - 95.8 deg / 15.9 dB
     - 23.3 us
     - 0.0% / 0.0%
     - 0.02 uV
   * - ff, 85 C, 1.08 V
     - 49.0 dB
     - 66.0 deg / 11.8 dB
     - 92.7 deg / 14.1 dB
     - 9.2 us
     - 0.9% / 0.9%
     - 0.05 uV
   * - ff, -40 C, 1.32 V
     - 55.2 dB
     - 76.0 deg / 10.8 dB
     - 93.4 deg / 12.4 dB
     - 9.3 us
     - **20.1% / 29.1%**
     - 0.002 uV
   * - ss, -40 C, 1.08 V, passives bcs
     - 50.4 dB
     - 74.7 deg / 13.6 dB
     - 93.6 deg / 13.0 dB
     - 16.5 us
     - 0.6% / 1.8%
     - 0.10 uV
   * - ff, 85 C, 1.32 V, passives wcs
     - 49.5 dB
     - 75.5 deg / 15.6 dB
     - 97.1 deg / 14.7 dB
     - 11.1 us
     - 0.7% / 8.0%
     - 0.06 uV
   * - ff, 85 C, 1.08 V, passives wcs
     - 47.3 dB
     - 75.1 deg / 15.7 dB
     - 95.4 deg / 15.8 dB
     - 12.5 us
     - 0.0% / 0.1%
     - 0.06 uV

The loop bench finds one DC solution at every crossing, the start-up kicks once in every
run, and the buffer's open-loop gain stays at 70.1 dB or more. PSRR and the core loop's
gain margin now hold at every crossing, with 0.7 dB to spare at ss, 85 C and 1.08 V and
0.8 dB at ff, -40 C and 1.32 V (see Design failures, "Core loop gain margin"). One figure
misses its bar, and is listed in ``signoff/pending``: the start-up overshoots at ff, -40 C
and 1.32 V (see Design failures, "Start-up overshoot at ff and -40 C").
