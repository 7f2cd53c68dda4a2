Block benches
=============

These benches check single findings of the design review outside the sign-off rows. You
run them with ``make blocks`` or one target at a time. Every figure below comes from
the schematic, at each corner's own supply and temperature unless the table says otherwise.
Every bench was run on commit 3f552db (2026-12-25) through ``signoff sim``, as the make
targets run it.

Trim law against the code sweep
-------------------------------

``make code-sweep`` steps tx_core through all 32 codes at 27 C at each corner's supply and
fits the procedure's law to the sweep. The residual is the largest distance, over all
codes, between the sweep and the law, both taken through the reading at code 16. The
design's constants (CTAT part 0.3531 V, r16 92.12) are the fit at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Own fit (CTAT, r16)
     - Residual of own fit
     - Residual of the design's law
     - Step
   * - tt
     - 0.3531 V, 92.12
     - 0.045 mV
     - 0.045 mV
     - 1.98 to 3.78 mV
   * - slow_cold
     - 0.3538 V, 93.96
     - 0.037 mV
     - 1.308 mV
     - 1.96 to 3.69 mV
   * - fast_hot
     - 0.3548 V, 90.17
     - 0.094 mV
     - 0.862 mV
     - 2.00 to 3.85 mV

The law's shape holds at every corner, but its constants move with the corner, so the
0.5 mV bound is met at tt only. The miss is listed in ``signoff/pending``.

OTA offset gain
---------------

``make ota-offset`` shifts the threshold of one input device by plus and minus 5 mV and
reads the change of VBG, each point settled by a transient.

=========  ===========
Corner     Gain to VBG
=========  ===========
tt         5.250
slow_cold  5.290
fast_hot   5.218
=========  ===========

Buffer open loop
----------------

``make buf-ol`` breaks tx_buf's loop and loads it with 10 pF.

=========  ==========  ================  ==============
Corner     DC gain     Unity-gain freq.  Tail VDS
=========  ==========  ================  ==============
tt         74.8 dB     4.06 MHz          425 mV
slow_cold  76.2 dB     4.45 MHz          338 mV
fast_hot   73.3 dB     3.96 MHz          508 mV
=========  ==========  ================  ==============

Mirror ratio over temperature
-----------------------------

``make mirror-ratio`` reads I3/I1 from the mirror's own devices in the whole macro at -40,
27 and 85 C. M3's cascode holds its drain near M1's, which follows VBE.

=========  ==========  =========  =========
Corner     -40 C       27 C       85 C
=========  ==========  =========  =========
tt         0.99850     0.99880    0.99866
slow_cold  0.99835     0.99866    0.99840
fast_hot   0.99870     0.99895    0.99886
=========  ==========  =========  =========

The ratio moves by 0.03% at most over the range. Before the cascode it drifted by 0.34 to
0.58% (1.0037 to 0.99948 at tt).

DC solutions of the core
------------------------

``make loop-dc`` breaks the core loop at the mirror gates, sweeps the gates from 0 V up
towards VDD and counts the points where the OTA output equals the gate voltage. The
sign-off row ``dc_solutions`` holds the count to one.

=========  ========  ==================
Corner     Count     Solution at vg
=========  ========  ==================
tt         1         741 mV
slow_cold  1         558 mV
fast_hot   1         932 mV
=========  ========  ==================
