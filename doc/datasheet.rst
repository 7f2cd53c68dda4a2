Texora datasheet
================

Texora is a trimmed bandgap voltage reference for IHP SG13G2. It delivers 600 mV at VREF
from the 1.2 V core rail and drives 0 to 10 pF, for a radio's synthesizer and LDO
references. You trim each part once on the production tester, at 27 C and 1.2 V, through
five static trim pins, and the radio's own register or fuses then hold the code.

The core is a current-mode (Banba) bandgap. An error amplifier holds two npn branches (4 and
32 units) at equal voltage, so each PMOS leg carries VBE/R1 plus VT ln 8/R0. Every leg has a
source resistor and a cascode. A third leg drives the sum into R3, and a two-stage
unity-gain buffer copies the result to VREF. The trim code changes R0 in 32 binary steps. At
power-up a start-up circuit takes the core out of its zero-current and resistive states and
then turns itself off. It does not act again while VDD stays up, so a core stopped after it
has settled (for example by coupling onto its mirror gates) need not recover within 50 us,
and VREF then rests above 600 mV. A new power-up from 0 V starts it again.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - core rail
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VREF
     - output
     - 600 mV
     - buffered reference, 0 to 10 pF, no DC load
   * - TRIM4 to TRIM0
     - input
     - CMOS, VDD rail
     - binary trim code, 16 is mid code, a higher code gives a higher VREF

Absolute maximum ratings
------------------------

Every transistor of the macro is a thin-oxide (1.2 V) device or an npn13G2. The limits below
are the kit's for those devices (SG13G2 Process Specification, revision 1.2, section 2,
Process Control Parameters).
Stresses beyond them can damage the macro, and operation is specified only under the
operating conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Device that sets it
   * - VDD to VSS
     - 1.65 V
     - thin-oxide NMOS and PMOS, gate-source voltage at 125 C (their drain breakdown is at
       least 2.0 and 2.2 V)
   * - TRIM4 to TRIM0, VREF
     - VSS to VDD
     - drain junctions of the trim inverters and of the buffer's output stage
   * - Collector-emitter voltage of any npn
     - 1.4 V
     - npn13G2, BVCEO (minimum); the sense npn sees at most VDD minus a PMOS VSG
   * - Emitter-base reverse voltage
     - 1.0 V
     - npn13G2, BVEBO (minimum); never reversed in the macro
   * - Junction temperature
     - 125 C
     - the temperature at which the gate-source limit is given

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply (VDD)
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Load capacitance at VREF
     - 0 pF
     -
     - 10 pF
   * - DC load current at VREF
     -
     - none
     -

The trim pins must be static CMOS levels on the VDD rail. Drive them from logic on the same
rail, so that they ramp with the supply at power-up.

Characteristics
---------------

The five columns are the sign-off corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C),
fast_hot (ff, 1.32 V, 85 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C).
At slow corners the resistors, capacitors and npn are at their slow (wcs) corner, and at fast
corners at their fast (bcs) corner. The load is 10 pF and the code 16 unless a row says
otherwise. A dash marks a corner where the figure is not simulated, because its bench sweeps
temperature or supply itself and runs at the three process corners only. The Source column
says where each figure comes from:

- E: transistors, with tx_core simulated from its extracted layout and the other blocks from
  their schematics, in the CI run of commit f472107 (``.ci/run`` on a clean clone);
- P: the same netlists in the benches of ``make plots`` on the same circuit, for figures and
  corners that the sign-off does not bound;
- S: the same netlists in ``signoff sim`` of the row's bench at that corner, on the same
  circuit, where the sign-off runs the row at tt only;
- M: the Verilog-A model.

.. list-table::
   :header-rows: 1
   :widths: 22 22 9 9 9 9 9 11 6

   * - Parameter
     - Conditions
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
     - Limit
     - Source
   * - VREF after trim
     - nominal part, 27 C (mV)
     - 600.92
     - 600.17
     - 598.71
     - 599.77
     - 598.73
     - 588.5 to 611.5 mV (tt 596 to 604)
     - E
   * - VREF after trim
     - 30 samples, 27 C, 1.08, 1.2 and 1.32 V (mV)
     - 598.54 to 601.56
     - 598.34 to 601.25
     - 598.72 to 601.62
     - -
     - -
     - 596 to 604 mV
     - E
   * - Temperature coefficient after trim
     - box, -40 to 85 C, 1.2 V, worst of 30 samples (ppm/C)
     - 37.3
     - 47.1
     - 31.2
     - -
     - -
     - 100 ppm/C
     - E
   * - Trim range margin
     - 30 samples, 27 C (LSB)
     - 8.52
     - 8.94
     - 7.94
     - -
     - -
     - at least 1 LSB
     - E
   * - PSRR at VREF
     - DC to 10 kHz, worst of codes 0, 16, 31 (dB)
     - 57.5
     - 54.1
     - 58.9
     - 54.2
     - 62.2
     - at least 45 dB
     - E
   * - PSRR at VREF
     - 1 MHz (dB)
     - 29.98
     - 28.3
     - 31.8
     - 32.2
     - 27.9
     - 30 dB (stretch)
     - E
   * - Line regulation
     - 1.08 to 1.32 V, settled (mV/V)
     - -0.31
     - -0.44
     - -0.22
     - -0.25
     - -0.45
     - none
     - P
   * - Line transient
     - 0.24 V step in 100 ns, peak up / down (mV)
     - 11.0 / 11.2
     - 12.3 / 12.6
     - 9.8 / 9.9
     - 11.7 / 11.9
     - 10.2 / 10.4
     - none
     - P
   * - Output impedance
     - 1 kHz / 100 kHz / 1 MHz (ohm)
     - 25 / 64 / 554
     - 17 / 54 / 453
     - 35 / 70 / 584
     - 39 / 117 / 1006
     - 16 / 32 / 268
     - none
     - P
   * - Output noise density
     - 10 kHz (uV/rtHz)
     - 0.660
     - 0.585
     - 0.719
     - 0.826
     - 0.499
     - at most 1 (tt, slow corners)
     - E (tt, slow), P
   * - Output noise
     - 0.1 to 10 Hz (uVrms)
     - 39.6
     - 36.1
     - 42.4
     - 45.9
     - 32.7
     - none
     - P
   * - Output noise
     - 10 Hz to 100 kHz (uVrms)
     - 204
     - 178
     - 224
     - 247
     - 157
     - none
     - P
   * - Output noise density above 10 kHz
     - highest, at 10.5 kHz (uV/rtHz)
     - 0.659
     - 0.584
     - 0.719
     - 0.826
     - 0.498
     - none
     - P
   * - Supply current
     - settled (uA)
     - 43.8
     - 38.6
     - 49.6
     - 39.3
     - 49.6
     - at most 60 uA (tt)
     - E (tt), S
   * - Start-up time
     - 10 us ramp, VDD at 1.08 V to VREF within 1% (us)
     - 20.6
     - 31.7
     - 13.1
     - 39.9
     - 14.0
     - at most 50 us
     - E
   * - Start-up time
     - ramps of 1 us, 10 us, 1 ms, codes 0, 16, 31, worst (us)
     - 24.5
     - 35.7
     - 16.7
     - 44.2
     - 16.1
     - at most 50 us
     - E
   * - Start-up time
     - from the resistive state (us)
     - 11.6
     - 14.9
     - 8.5
     - 23.8
     - 9.5
     - at most 50 us
     - E
   * - Start-up overshoot
     - 10 us ramp / resistive state (%)
     - 0.0 / 0.0
     - 2.6 / 2.7
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 3.8 / 4.4
     - at most 10%
     - E
   * - Start-up overshoot
     - ramps of 1 us, 10 us, 1 ms, worst (%)
     - 12.2
     - 15.2
     - 7.8
     - 1.6
     - 26.3
     - at most 10% (open)
     - E
   * - Injector current
     - settled (nA)
     - 0.026
     - 0.000
     - 0.932
     - 0.076
     - 0.003
     - at most 1.5 nA
     - E
   * - Core loop phase / gain margin
     - worst of codes 0, 16, 31 (deg / dB)
     - 86.1 / 15.9
     - 94.5 / 14.9
     - 79.3 / 15.6
     - 84.6 / 19.0
     - 83.9 / 12.5
     - 50 deg / 10 dB
     - E
   * - Buffer phase / gain margin
     - 10 pF (deg / dB)
     - 62.3 / 15.1
     - 64.6 / 15.6
     - 60.2 / 14.3
     - 61.8 / 16.0
     - 62.2 / 14.2
     - 50 deg / 10 dB
     - E
   * - Buffer phase / gain margin
     - 0.5 pF (deg / dB)
     - 72.9 / 17.9
     - 73.8 / 17.9
     - 71.8 / 17.9
     - 73.8 / 18.4
     - 71.1 / 17.4
     - 50 deg / 10 dB
     - E
   * - Code-write excursion
     - 16 to 15 and back (mV)
     - 18.6
     - 25.2
     - 15.8
     - 13.2
     - 31.0
     - 15 mV (open)
     - E
   * - Model against transistors
     - VREF, -40 to 85 C, code 16 (mV)
     - 0.044
     - 0.271
     - 0.242
     - -
     - -
     - at most 1.5 mV
     - M, E

VREF over temperature and the trimmed slope come from the tester trim at 27 C and the
corner's process, then a sweep from -40 to 85 C at 1.2 V. The stretch goals of the design,
50 ppm/C and 30 dB at 1 MHz, are printed by the sign-off and gate nothing: the first is
met, and the second misses at three corners.

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest benches at the crossings of the ranges that
are not sign-off corners, on the same circuit (tx_core extracted). Every figure there meets
its bar.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSRR to 10 kHz
     - Core PM / GM
     - Buffer PM / GM
     - Start-up, 10 us ramp
     - Peak, ramp / resistive
   * - ff, 85 C, 1.08 V
     - 58.9 dB
     - 79.1 deg / 15.6 dB
     - 59.2 deg / 14.5 dB
     - 15.6 us
     - 0.0% / 0.0%
   * - ss, -40 C, 1.08 V, passives bcs
     - 56.9 dB
     - 85.4 deg / 13.8 dB
     - 62.2 deg / 14.8 dB
     - 32.7 us
     - 5.9% / 5.9%
   * - ff, 85 C, 1.32 V, passives wcs
     - 56.7 dB
     - 85.4 deg / 17.5 dB
     - 62.6 deg / 15.4 dB
     - 18.0 us
     - 0.0% / 0.0%
   * - ff, 85 C, 1.08 V, passives wcs
     - 55.9 dB
     - 85.2 deg / 17.5 dB
     - 61.5 deg / 15.5 dB
     - 20.6 us
     - 0.0% / 0.0%

Figures
-------

The plots are generated by ``tools/plot_datasheet.py`` (``make plots``) from nominal parts
on the circuit of commit f472107, with tx_core extracted and the other blocks from their
schematics (P). Each plot shows the five corners, or the three process corners where the
bench sweeps temperature itself.

.. image:: vref_temperature.png
   :width: 640

VREF over temperature at 1.2 V after the tester trim at 27 C and 1.2 V.

.. image:: trim_code.png
   :width: 640

VREF against the trim code at 27 C, at each corner's own supply.

.. image:: psrr.png
   :width: 640

Supply rejection at VREF with 10 pF, code 16.

.. image:: noise.png
   :width: 640

Output noise density at VREF with 10 pF, code 16, from ``.noise``. Above 10 kHz the density
stays at or below its 10 kHz value at every corner, so the core loop adds no peaking.

.. image:: zout.png
   :width: 640

Output impedance at VREF against frequency, code 16, with the 10 pF load in parallel.

.. image:: line_step.png
   :width: 640

VREF during supply steps between 1.08 and 1.32 V in 100 ns, 10 pF, code 16.

.. image:: startup.png
   :width: 640

Start-up from a 10 us supply ramp with 10 pF, code 16.

Reading VREF on the tester
--------------------------

VREF is a buffered output with no DC load and a loop designed for 0 to 10 pF, so the
reading at code 16 must neither load it nor ring it.

- Use a meter or a tester channel with at least 10 Mohm of input resistance. At 10 Mohm
  the reading draws 60 nA, and the output impedance of at most 39 ohm up to
  1 kHz turns that into an error below 3 nV.
- Place a series resistor of 10 to 100 kohm at the probe tip, close to the pin, when the
  cable or the tester channel adds more than 10 pF. The resistor isolates that
  capacitance from the buffer, and with a high-impedance input it adds no DC error.
- Take the reading after VREF has settled, at least 100 us after VDD reaches 1.08 V and
  after the trim code is written. The start-up takes at most 44.2 us, and a write from
  16 to 15 or back settles within 1 mV in 6.5 us (``startup_ramp_settle`` and
  ``code_change``, CI run of commit f472107, E).
- Average the reading over at least 100 ms. The noise from 0.1 to 10 Hz is
  39.6 uVrms at tt, and averaging removes the part above 10 Hz, whose total is
  204 uVrms up to 100 kHz.

Trimming a part
---------------

Take one VREF reading with the trim pins at code 16, at 27 C and 1.2 V, once the part has
settled (see Reading VREF on the tester), and pass it in volts to the procedure:

.. code-block:: text

   $ python3 -m texora.trim 0.5955
   code 18
   margin 13.41 LSB

The command also takes ``--file NAME``, a file that holds the one reading. It exits with
status 2 and an error on a reading that is missing, garbled, not finite, outside 0.3 to
0.9 V or given in millivolts, and with status 3 when the part is a reject. From Python,
``texora.trim.trim_code(reading)`` returns the code and ``texora.trim.margin(reading)`` the
margin, and they raise ``TrimError`` and ``TrimRangeError``.

The procedure takes the part's error as PTAT-shaped, as the npn spreads are, and predicts
VREF at every code from the one reading. It returns the code whose prediction is nearest
600 mV, and a tie within 1 uV goes to the lower code. A part is a reject when the
unrounded code lies less than 1 LSB inside either end of the range (or beyond it), because
then the part's own error leaves no room for the law's residual. The trim yield below
counts rejects by the same rule.

Write the code before VREF is used. When the code is written from 16 to 15 (all five bits
toggle) and back, VREF leaves its settled value as the table gives (``code_change``, CI run
of commit f472107, E). A write across a wider span of codes settles more slowly, so allow at
least 20 us after a write before a circuit that uses VREF is enabled.
At the slow corners VREF still moves by 0.06 to 0.10 mV between 20 and 40 us after the
write, so no 0.1 mV figure is given there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Excursion, 16 to 15 / 15 to 16
     - Within 1 mV, 16 to 15 / 15 to 16
     - Within 0.1 mV
   * - tt
     - 18.6 / 13.0 mV
     - 2.2 / 6.3 us
     - 16.1 / 16.5 us
   * - slow_cold
     - 25.2 / 21.5 mV
     - 1.9 / 2.8 us
     - still drifting
   * - fast_hot
     - 15.8 / 8.8 mV
     - 2.4 / 6.4 us
     - 14.1 / 14.6 us
   * - slow_hot
     - 13.2 / 7.3 mV
     - 3.0 / 6.5 us
     - still drifting
   * - fast_cold
     - 31.0 / 25.8 mV
     - 6.1 / 6.2 us
     - 13.8 / 13.6 us

Trim yield
~~~~~~~~~~

``make trim-yield`` runs the tester procedure on the Verilog-A model for 1000 parts. Each
part is drawn from 30 fixed-seed mismatch samples of the model's block benches at each
process corner, with their covariance, and the same draw stands for the same die at every
corner. A part yields when the procedure accepts it and its trimmed VREF lies within
600 +- 4 mV at 27 C and 1.08, 1.2 and 1.32 V at every corner.

The run on commit 4d4ed95 (the circuit signed off here; random seed 1, M) yields 1000 of
1000 parts. No part is rejected and none misses on VREF. The largest distance of a trimmed
part from 600 mV is 2.50 mV (part 584 at fast_hot and 1.08 V, code 24), and the smallest
trim range margin is 4.12 LSB (part 947 at fast_hot, code 27). Q1 accounts for most of
both parts' error (-11.1 and -21.6 mV at code 16), since the kit draws each npn unit's area
with 10% sigma and Q1 has 4 units.

Start-up
--------

Texora starts by itself from a supply ramp of 1 us to 1 ms. While the core carries no
current, the start-up circuit holds the error amplifier and the buffer and pulls the mirror
gates down. It releases them once the sense npn shows Q1's current, and after that its
pull-down is cut off. VREF then rises to its final value. The figures come from the CI run
of commit f472107 (E).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - Start-up time, 10 us ramp (us)
     - 20.6
     - 31.7
     - 13.1
     - 39.9
     - 14.0
   * - Start-up time, ramps of 1 us, 10 us and 1 ms, codes 0, 16, 31, worst (us)
     - 24.5
     - 35.7
     - 16.7
     - 44.2
     - 16.1
   * - Start from the resistive state (us)
     - 11.6
     - 14.9
     - 8.5
     - 23.8
     - 9.5
   * - Overshoot above final VREF, 10 us ramp (%)
     - 0.01
     - 2.62
     - 0.01
     - below 0.01
     - 3.76
   * - Overshoot, ramps of 1 us, 10 us and 1 ms, worst (%)
     - 12.2
     - 15.2
     - 7.8
     - 1.6
     - 26.3
   * - Overshoot from the resistive state (%)
     - 0.02
     - 2.72
     - 0.04
     - 0.00
     - 4.43
   * - Kicks of the start-up
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Injector current once settled (nA)
     - 0.026
     - below 0.001
     - 0.932
     - 0.076
     - 0.003

Over 30 mismatch samples at each corner (``make startup-mc`` on the same circuit, tx_core
extracted) the start-up takes 10.2 to 42.2 us from the 10 us ramp and 4.8 to 26.2 us from
the resistive state, and kicks once in every run. One start from the ramp overshoots by
12.6% (fast_hot) and three from the resistive state by 10.0 to 10.7% (fast_hot and
fast_cold). At the four crossings that are not sign-off corners (``make crossings``) the
overshoot is at most 5.9% and the start-up at most 32.7 us.

The start-up overshoots on slow supply ramps at tt and at the cold corners. With a 1 ms ramp VREF
peaks 26.3% above its final value at fast_cold and code 0 (at a supply of about 0.86 V), 15.2% at
slow_cold and 12.2% at tt. At fast_cold, below about 0.82 V the sense npn has no
headroom, so the start-up cannot release, and its pull-down runs the core above its
settled current. These misses are open items of the design (Design failures, "Start-up at
five corners"). A circuit that uses VREF must wait for the supply to settle.

Model
-----

``model/texora.va`` is a Verilog-A model of the macro for system simulation, compiled with
OpenVAF (``make model``). Its ports are those of the macro, in the order VDD, VSS, VREF,
TRIM4 to TRIM0. It solves the core's equations: the npn VBE against temperature and
current, R1A, R1B, R0 (with the trim law) and R3 with their temperature coefficients, the
mirror ratios, and the amplifier's and the buffer's offsets. The parameters at each process
corner are in ``model/texora_CORNER.lib`` (``make model-cards``), taken from block benches
of the nominal part, never fitted to the whole circuit's curve.

.. code-block:: text

   .include model/texora_tt.lib
   Nref vdd 0 vref t4 t3 t2 t1 t0 texora_model

and load ``build/model/texora.osdi`` with ``pre_osdi`` in ngspice's ``.control`` section.
VREF is an ideal source, and the model carries no supply current, noise or dynamics. It
gives 600 mV whatever the supply, even at VDD = 0, so it does not show the start-up.

The model follows the transistors within 0.044 mV at tt, 0.271 mV at
slow_cold and 0.242 mV at fast_hot over -40 to 85 C at code 16 (row ``model``, CI run of commit f472107, limit 1.5 mV).

Layout
------

tx_core, which holds the npn array, the matched resistors with the trim segments and
switches, and the amplifier's input pair, is drawn and extracted. It measures 274.9 um by
141.1 um, 38,802 um2 (``signoff run signoff/tx_core.toml`` in the CI run of commit
f472107). The mirror, amplifier, start-up, trim drivers and buffer are simulated from their
schematics with estimated wire loads, and are not drawn yet.

.. image:: tx_core.png
   :width: 640
