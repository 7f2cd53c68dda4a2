Block benches
=============

These benches check single findings of the design review outside the sign-off rows. You
run them with ``make blocks`` or one target at a time. Every figure below comes from
``make blocks`` on the schematic (run on 2026-12-25, with the OTA offset bench run again by
``make ota-offset`` after it was changed to settle each point), at each corner's own supply
and temperature unless the table says otherwise.

Trim law against the code sweep
-------------------------------

``make code-sweep`` steps tx_core through all 32 codes at 27 C at each corner's supply and
fits the procedure's law to the sweep. The residual is the largest distance, over all
codes, between the sweep and the law, both taken through the reading at code 16. The
design's constants (CTAT part 0.3503 V, r16 89.21) are the fit at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Own fit (CTAT, r16)
     - Residual of own fit
     - Residual of the design's law
     - Step
   * - tt
     - 0.3503 V, 89.21
     - 0.046 mV
     - 0.046 mV
     - 2.05 to 3.99 mV
   * - slow_cold
     - 0.3518 V, 91.05
     - 0.041 mV
     - 1.553 mV
     - 2.02 to 3.89 mV
   * - fast_hot
     - 0.3515 V, 87.26
     - 0.096 mV
     - 1.079 mV
     - 2.07 to 4.08 mV

The law's shape holds at every corner, but its constants move with the corner, so the
0.5 mV bound is met at tt only. The miss is listed in ``signoff/pending``.

OTA offset gain
---------------

``make ota-offset`` shifts the threshold of one input device by plus and minus 5 mV and
reads the change of VBG, each point settled by a transient.

=========  ===========
Corner     Gain to VBG
=========  ===========
tt         5.259
slow_cold  5.288
fast_hot   5.254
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
27 and 85 C. M1's VDS follows VBE while M3's stays near VDD - 0.6 V, so the ratio drifts.

=========  ==========  =========  =========  ======================
Corner     -40 C       27 C       85 C       M1 VDS, -40 to 85 C
=========  ==========  =========  =========  ======================
tt         1.0037      1.0010     0.99948    460 to 631 mV
slow_cold  1.0052      1.0014     0.99941    336 to 505 mV
fast_hot   1.0029      1.0008     0.99954    583 to 755 mV
=========  ==========  =========  =========  ======================

The drift of 0.34 to 0.58% is the fault that the design review's R9 describes. It is not
fixed yet and is listed in ``signoff/pending``.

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
fast_hot   1         930 mV
=========  ========  ==================
