Block benches
=============

These benches check single findings of the design review outside the sign-off rows. You run
them with ``make blocks`` or one target at a time, and ``make startup-mc`` and ``make
crossings`` run the longer sweeps. Every figure below was run through ``signoff sim``, as
the make targets run it, on the circuit and benches of commit f472107, at each corner's own
supply and temperature unless the table says otherwise. The five sign-off corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), fast_hot (ff, 1.32 V, 85 C), slow_hot (ss,
1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C), with the passives at their slow corner
(wcs) beside ss and at their fast corner (bcs) beside ff. A bench that sweeps temperature
itself runs at the three process corners tt, slow_cold and fast_hot.

The benches that ``signoff/texora.toml`` runs for the make targets simulate tx_core from its
extracted layout and the other blocks from their schematics. ``make ota-offset``, ``make
loop-dc-core`` and ``make tc-terms`` run on the schematic, because the offset bench and the
TC-term bench alter devices by their names in the schematic, and the held-off loop sweep
does not converge on the extracted core. ``make buf-ol`` simulates tx_buf alone. ``make
startup-mc`` and ``make crossings`` use configurations of their own in ``benches/``, which
also simulate tx_core from its extracted layout.

A target runs every corner and then fails if a bench failed or a row missed. On this
circuit these are ``make loop-dc-core``, at slow_cold (see DC solutions of the core), and
``make code-change``, whose row ``code_change_excursion`` is open, so run ``make -k blocks``
for the whole set. The figures below were run before the targets ran every corner: the
held-off loop sweep at the three corners after slow_cold was run on its own, and the
trim-driver and TC-term figures come from their benches run through ``signoff sim``
directly, as each section says.

Model parameters
----------------

The model bench (``model`` in ``signoff/texora.toml``) takes the Verilog-A model's
parameters from block benches at the run's own corner. tx_core's nodes are driven by
sources: a sweep of va gives Q1's VBE against its current once R1A's current (read at 0.1 V)
is taken away, a sweep of vq8 with vb following it gives Q8's, and R0 is read from Q8's
source current with and without the running core's drop across it, at codes 0, 16 and 31.
The bench current is 1 uA at 27 C, PTAT, and VBE is read at twice that current as well for
the ideality factor. VBE is fitted to vg - (vg - VBE0) T/T0 - eta VT ln(T/T0) at six
temperatures from -40 to 85 C, with VBE0 held at the reading at 27 C. The mirror, amplifier
and buffer are held at the core's levels, with a servo in the bench that sets the
amplifier's input so that M1 carries the core's current, at -40, 27 and 85 C and, at 27 C,
at 1.08 and 1.32 V. The figures below are from the CI run of commit f472107, tx_core
extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBE0, Q1 / Q8
     - Fit residual, Q1 / Q8
     - R1A / R3
     - R0 at code 16, step
     - I3/I1
     - Offsets, amplifier / buffer
     - Model error
   * - tt
     - 628.64 / 573.55 mV
     - 0.026 / 0.029 mV
     - 383.40 / 220.20 kohm
     - 52.064 kohm, 583.7 ohm
     - 1.00001
     - -54.5 / 4.2 uV
     - 0.044 mV
   * - slow_cold
     - 636.58 / 581.51 mV
     - 0.026 / 0.029 mV
     - 421.47 / 242.04 kohm
     - 57.224 kohm, 634.4 ohm
     - 1.00002
     - -64.2 / -51.7 uV
     - 0.271 mV
   * - fast_hot
     - 622.54 / 567.37 mV
     - 0.026 / 0.030 mV
     - 345.33 / 198.36 kohm
     - 46.974 kohm, 532.8 ohm
     - 1.00000
     - -43.2 / 49.9 uV
     - 0.242 mV

R0 at code 16 lies within 0.005 of a step of the straight line through codes 0 and 31 at
every corner, so the switches add the same resistance at every code. R1A against R3 reads
1.7412, 1.7414 and 1.7409, inside the 1.7325 to 1.7499 of the row ``model_r1_ratio``. The
model error is the row ``model`` (at most 1.5 mV), the largest distance between the model
and the transistors over -40 to 85 C at code 16, and it is largest at 85 C at all three
corners.

Trim law against the code sweep
-------------------------------

``make code-sweep`` steps tx_core through all 32 codes at 27 C at each corner's supply and
fits the procedure's law to the sweep (``tools/fit_law.py``). The residual is the largest
distance, over all codes, between the sweep and the law, both taken through the reading at
code 16. The design's constants are a CTAT part of 0.3416 V and an r16 of 91.22 (``DESIGN``
in ``texora/trim.py``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Own fit (CTAT, r16)
     - Residual of own fit
     - Residual of the design's law
     - Step
   * - tt
     - 0.3416 V, 91.22
     - 0.048 mV
     - 0.052 mV
     - 2.044 to 3.934 mV
   * - slow_cold
     - 0.3442 V, 92.21
     - 0.051 mV
     - **1.155 mV**
     - 2.031 to 3.882 mV
   * - fast_hot
     - 0.3443 V, 89.09
     - 0.109 mV
     - **0.825 mV**
     - 2.057 to 3.986 mV

The design's constants agree with the fit at tt to the digits given. The law's shape holds
at every corner, as each corner's own fit stays within 0.11 mV, but its constants move with
the npn and resistor corners, so the 0.5 mV bound of design review R6 is met at tt only.
The miss is listed in ``signoff/pending`` as ``code_sweep_law`` (see Design failures, "Trim
law off at the slow and fast corners").

TC terms
--------

``make tc-terms`` runs the ``tc_terms`` command bench at tt, slow_cold and fast_hot, at each
corner's supply. It runs on the schematic only, because it alters devices by their instance
names in the schematic. The bench first sweeps the nominal part from 85 to -40 C at code 16
and at code 17, each sweep in 5 C steps out from a settled point at 25 C. It then sets one
mismatch term at a time one sigma off, sweeps again at code 16, and removes the term's error
at 27 C with a continuous trim scaled from the step between codes 16 and 17. The slope left
between 85 and -40 C, relative to VREF at 27 C, is that term's share in ppm/C a sigma.

A MOS term is a threshold shift of the kit's coefficient over the square root of the gate
area (3.9 mV um for NMOS, 2.2 mV um for PMOS). R1A, R1B and R3 are each moved by the sigma
of their chain of units at the kit's rppd mismatch of 1.5% um (0.039% for R1A and R1B,
0.051% for R3), and each mirror source resistor by its own sigma. The terms of a group add
as a root sum of squares, and so do the groups into the total. The figures below come from
``signoff sim signoff/texora.toml tc_terms --corner tt,slow_cold,fast_hot --schematic``, the
bench of ``make tc-terms``, on the circuit of commit f472107.

.. list-table::
   :header-rows: 1

   * - Group, ppm/C a sigma
     - tt
     - slow_cold
     - fast_hot
   * - Input pair
     - 6.45
     - 6.38
     - 6.42
   * - First-stage loads
     - 6.50
     - 6.77
     - 6.17
   * - Second stage (replica, sink and its diode, MP2)
     - 2.18
     - 2.42
     - 1.87
   * - Mirror legs, M1 against M2 and M3, with their cascodes
     - 5.69
     - 5.73
     - 5.61
   * - Mirror source resistors
     - 1.68
     - 1.69
     - 1.65
   * - Buffer (pair and loads)
     - 4.32
     - 4.27
     - 4.32
   * - Core resistors, R1A and R1B against R3
     - 2.83
     - 2.79
     - 2.82
   * - Total
     - 12.27
     - 12.42
     - 11.98

The amplifier's first stage dominates. Its loads are the largest group at tt and slow_cold
and its input pair at fast_hot, and the two together give about 9.2 of the 12.3 ppm/C at tt.
Next come the mirror legs, where M2 alone gives 4.6 ppm/C, and then the buffer. The cascodes
add 0.5 ppm/C at most. The bench prints the mirror's legs and source resistors as one group
(5.94, 5.97 and 5.84 ppm/C), and the table splits it by the printed share of each term. Over
30 mismatch samples at each of the three corners the trimmed slope reads 47.1 ppm/C at worst
(slow_cold, sample 21), which meets the stretch row ``tc_stretch`` of 50 ppm/C (CI run of
commit f472107, tx_core extracted).

OTA offset gain
---------------

``make ota-offset`` shifts the threshold of one input device (XMNA) by plus and minus 5 mV
and reads the change of VBG, each point settled by a 200 us transient.

=========  ===========
Corner     Gain to VBG
=========  ===========
tt         5.415
slow_cold  5.425
fast_hot   5.402
slow_hot   5.421
fast_cold  5.385
=========  ===========

Buffer
------

``make buf-ol`` breaks tx_buf's loop, holds its input at 0.6 V through 200 kohm and loads it
with 10 pF. The last column is the thinnest margin of VDS over VDS,sat among the buffer's
conducting devices, with the device that has it.

=========  ==========  ================  ==============  ====================
Corner     DC gain     Unity-gain freq.  Tail VDS        Saturation margin
=========  ==========  ================  ==============  ====================
tt         74.7 dB     3.71 MHz          369 mV          59.0 mV (XM1)
slow_cold  76.4 dB     4.12 MHz          289 mV          58.7 mV (XM2C)
fast_hot   72.6 dB     3.50 MHz          444 mV          44.6 mV (XM1)
slow_hot   72.2 dB     2.84 MHz          373 mV          16.6 mV (XM1C)
fast_cold  76.6 dB     5.12 MHz          360 mV          80.8 mV (XM2)
=========  ==========  ================  ==============  ====================

At slow_hot, where the first buffer's cascodes left saturation, the input cascodes now keep
149 and 151 mV against a VDS,sat of 132.5 mV. At the crossings below, the open-loop
gain reads 70.8 to 76.5 dB and the thinnest margin 15.0 mV (XM1, at ff, 85 C and 1.08 V).

``buf_cl`` closes the loop on the 10 pF MIM load, which reads 9.0 pF with the passives at
bcs and 11.0 pF at wcs. At the crossings it reads 58.6 to 62.9 degrees of phase margin,
13.7 to 14.6 dB of gain margin and an offset of -0.09 to 0.15 mV, and a 5 mV step settles
within 414 to 547 ns without overshoot (``make crossings``, tx_buf from its schematic). The
trim reads VREF, so the procedure takes the buffer's offset out at 27 C with the core's own
error.

Mirror ratio over temperature
-----------------------------

``make mirror-ratio`` reads I3/I1 from the mirror's own devices in the whole macro at -40,
27 and 85 C. The bench sets these temperatures itself, so slow_hot repeats slow_cold and
fast_cold repeats fast_hot, as each pair shares its process, supply and passives.

=========  ==========  =========  =========
Corner     -40 C       27 C       85 C
=========  ==========  =========  =========
tt         1.00005     1.00001    0.99999
slow_cold  1.00012     1.00002    0.99998
fast_hot   1.00003     1.00001    0.99999
slow_hot   1.00012     1.00002    0.99998
fast_cold  1.00003     1.00001    0.99999
=========  ==========  =========  =========

VDD - va and VDD - VBG differ by about 130 mV at -40 C, and the ratio moves by 0.014% at
most over the range, at slow_cold.

DC solutions of the core
------------------------

``make loop-dc`` breaks the core loop at the mirror gates, ramps the gates' VSG from 0.8 V
down in a 3 ms transient and counts the points where the current that the amplifier and the
start-up draw from the gates changes sign. The ramp ends at a VSG of 300 mV at 1.08 V and of
50 mV at the higher supplies. The sign-off row ``dc_solutions`` holds the count to one with
the start-up live. ``make loop-dc-core`` sweeps the same range by a DC sweep in 2.5 mV steps
on the schematic, with the start-up held off (no pull-down, the amplifier released), which
shows the core's own states (design review D9).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up live
     - Start-up held off
   * - tt
     - 1, at a VSG of 505.9 mV
     - 1, at 522.5 mV
   * - slow_cold
     - 1, at 577.6 mV
     - not counted, the sweep stops at 432.5 mV
   * - fast_hot
     - 1, at 432.1 mV
     - 1, at 452.5 mV
   * - slow_hot
     - 1, at 522.3 mV
     - 1, at 535.0 mV
   * - fast_cold
     - 1, at 487.6 mV
     - 1, at 500.0 mV

The live crossings lie 12.4 to 20.4 mV below the held-off ones. The live ramp draws about 3
nA into the capacitance on vg, which moves a crossing by 10 to 20 mV, and the two benches
simulate different netlists of tx_core. At slow_cold the held-off sweep stops at a VSG of
432.5 mV, after 147 of its 201 points, where ngspice's operating point fails with the npn
carrying picoamperes at -40 C. The bench prints no count from a sweep cut short, and the
miss is listed in ``signoff/pending`` as ``loop_dc_core_slow_cold``. The held-off sweep runs
with an absolute tolerance of 1 pA, because 0.1 pA stops Newton at these currents.

Operating points against a settled transient
--------------------------------------------

``op_check`` (``signoff sim signoff/texora.toml op_check``) takes VREF at code 16 from the
operating point and again at the end of a 400 us transient that starts from it. The trim
commands read VREF from operating points of the same circuit. The figures below are from
that run at the five corners, on the circuit of commit f472107, tx_core extracted. No
operating point needed ngspice's transient fallback.

=========  ==============  ============  ===========
Corner     Operating pt.   After 400 us  Difference
=========  ==============  ============  ===========
tt         595.225 mV      595.225 mV    0.127 uV
slow_cold  598.005 mV      598.005 mV    0.106 uV
fast_hot   591.842 mV      591.842 mV    0.003 uV
slow_hot   596.441 mV      596.441 mV    0.028 uV
fast_cold  594.288 mV      594.288 mV    0.005 uV
=========  ==============  ============  ===========

At the crossings below the difference is 0.03 to 0.10 uV, and 2.56 uV at ff, 85 C and
1.08 V, against the 100 uV of the crossings' row ``op_error``.

Trim drivers
------------

``trimdrv_static`` holds codes 0, 15, 16 and 31 for 30 us each, from a supply ramped from
zero over 10 us, and reads the quiet rail, the switch gates' levels and the drivers' own
supply current over the last 10 us of each code. The level error is the largest distance of
a switch gate from its static level. The figures below come from ``signoff sim
signoff/texora.toml trimdrv_static`` at the five corners, the bench of ``make
trimdrv-static``, on the circuit of commit f472107, tx_core extracted.

=========  ========================  ===========================  ============
Corner     Rail at codes 15/16/31    Drivers' current, 15/16/31   Level error
=========  ========================  ===========================  ============
tt         714, 717, 776 mV          0.29, 0.44, 0.23 nA          11.7 uV
slow_cold  715, 716, 760 mV          0.017, 0.044, 0.001 nA       14.0 uV
fast_hot   701, 705, 776 mV          19.2, 11.4, 21.8 nA          11.5 uV
slow_hot   710, 716, 783 mV          0.29, 0.19, 0.31 nA          10.0 uV
fast_cold  717, 719, 765 mV          0.45, 1.47, 0.11 nA          1.2 uV
=========  ========================  ===========================  ============

Code 0's window, 20 to 30 us after the supply starts to rise, overlaps the start-up, which
settles 17 to 42 us after the supply reaches 1.08 V at tt, slow_cold and slow_hot (see
Start-up over mismatch). There the drivers draw 896, 1777 and 1711 nA and the rail reads
751, 1069 and 1065 mV. At fast_hot and fast_cold code 0 reads 9.1 and 2.3 nA with the rail
at 655 and 692 mV.

The code-change transient runs in the sign-off (``code_change``). It writes the code from
16 to 15 and back at 100 us, once the slowest start-up has settled. VREF leaves its settled
value by 13.2 to 31.0 mV over the five corners against the project's 15 mV (CI run of commit
f472107, tx_core extracted), and the row ``code_change_excursion`` is listed in
``signoff/pending``. The datasheet gives the figures under Trimming a part, and the README
and the datasheet give the rule that follows from them, to write the code before VREF is
used.

Start-up over mismatch
----------------------

``make startup-mc`` runs the 10 us ramp and the start from the resistive state over 30
mismatch samples at each of the five corners, tx_core extracted. Settling is counted from
the supply reaching 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp: settling
     - Ramp: peak above final
     - Resistive: settling
     - Resistive: peak above final
     - Kicks
   * - tt
     - 17.0 to 23.3 us
     - 0.00 to 1.21%
     - 8.2 to 14.6 us
     - 0.00 to 1.80%
     - 1 in every run
   * - slow_cold
     - 30.4 to 36.6 us
     - 0.00 to 8.92%
     - 14.2 to 19.9 us
     - 0.00 to 9.05%
     - 1 in every run
   * - fast_hot
     - 10.2 to 14.8 us
     - 0.00 to **12.59%**
     - 4.8 to 10.5 us
     - 0.01 to **10.73%**
     - 1 in every run
   * - slow_hot
     - 36.5 to 42.2 us
     - 0.00%
     - 20.6 to 26.2 us
     - 0.00%
     - 1 in every run
   * - fast_cold
     - 11.3 to 15.4 us
     - 1.84 to 9.38%
     - 6.7 to 10.8 us
     - 2.51 to **10.22%**
     - 1 in every run

Every sample reaches the settled core (the drop across R0 reads 40.2 to 71.2 mV at the
end) within 42.3 us. Four of the 300 starts overshoot by more than 10%: fast_hot sample 4
by 12.6% from the ramp and by 10.7% from the resistive state, and fast_cold samples 18 and
22 by 10.2% and 10.0% from the resistive state. They are listed in ``signoff/pending`` as
``startup_mc``, with the cause of the 1 ms ramps' overshoot (see Design failures, "Start-up
at five corners").

Crossings
---------

``make crossings`` runs each block's shortest benches, tx_core extracted, at the four
crossings that the ranges allow beyond the five sign-off corners: ff at 85 C and 1.08 V,
and three with the passives (res, cap, hbt) at the corner opposite the MOS. The former
crossing at ff, -40 C and 1.32 V is now the sign-off corner fast_cold, and the one at ss,
85 C and 1.08 V is slow_hot, so their figures are in the tables above and in the sign-off
rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSRR to 10 kHz
     - Core PM / GM
     - Buffer PM / GM
     - Start-up, 10 us ramp
     - Peak, ramp / resistive
     - Op. point error
   * - ff, 85 C, 1.08 V, passives bcs
     - 58.9 dB
     - 79.1 deg / 15.6 dB
     - 59.2 deg / 14.5 dB
     - 15.6 us
     - 0.0% / 0.0%
     - 2.56 uV
   * - ss, -40 C, 1.08 V, passives bcs
     - 56.9 dB
     - 85.4 deg / 13.8 dB
     - 62.2 deg / 14.8 dB
     - 32.7 us
     - 5.9% / 5.9%
     - 0.04 uV
   * - ff, 85 C, 1.32 V, passives wcs
     - 56.7 dB
     - 85.4 deg / 17.5 dB
     - 62.6 deg / 15.4 dB
     - 18.0 us
     - 0.0% / 0.0%
     - 0.10 uV
   * - ff, 85 C, 1.08 V, passives wcs
     - 55.9 dB
     - 85.2 deg / 17.5 dB
     - 61.5 deg / 15.5 dB
     - 20.6 us
     - 0.0% / 0.0%
     - 0.03 uV

Every row of the configuration is met at every crossing. The loop bench finds one DC
solution at each (at a VSG of 412.6 to 591.1 mV), the start-up kicks once in every run, and
I3/I1 stays within 0.99998 to 1.0001 from -40 to 85 C. The thinnest figures are the core
loop's gain margin of 13.8 dB and the start-up's 5.9% of overshoot, both at ss, -40 C and
1.08 V with the passives at bcs.
