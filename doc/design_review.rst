Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Every finding below was fixed in the plan or in the circuit,
and no limit was eased. A second round of cases, also found by reading the plan, is
entered after the first. The last column names the test or run that covers each finding;
where that test is not built yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A start-up released on vg or va cannot tell the resistive state (both diodes off,
       va = vb = I R1) from the settled core; its trip moves more with VDD than the
       release window, so it cycles at 1.08 V and never releases at 1.32 V.
     - fatal
     - tx_startup releases on Q8's current, copied by a sense npn sharing its VBE, against
       a fraction of the ib_start leg. An NMOS cut-off switch in series with the injector.
     - ``startup`` at every corner with the rows ``startup_kicks`` (exactly one) and
       ``startup_injector`` (at most 1.5 nA); the fault ``startup_switch_on_flag``.
       Ramps of 1 us, 100 us and 1 ms, 30 samples and the start from the resistive state
       were run on the block bench only (listed as pending).
   * - R2
     - A Miller buffer with a PMOS output follows VDD as f/f_t: 44.5 dB at fast_hot
       against the 45 dB row.
     - fatal
     - tx_buf uses indirect compensation: Cc returns to the source of the input cascode,
       so the output device's gate no longer follows VDD.
     - ``psrr`` at every corner, printing VDD to vbg and to VREF apart; ``make buf-ol``
       prints the open-loop unity-gain frequency at every corner.
   * - R3
     - The 1/R0 law makes the reach lopsided, so a part 35 mV low fails the range.
     - serious
     - The nominal part reads below 600 mV at code 16, and the procedure picks the code
       on the predicted output.
     - ``trim_range`` (30 samples, three corners); procedure tests at a margin of exactly
       1.0 and just under.
   * - R4
     - A one-reading law with a fixed PTAT size leaves -P delta^2 for a part whose PTAT
       part is off, and its inverse has a pole at 0.824 V.
     - serious
     - The procedure takes the untrimmed error as PTAT-shaped about the design's CTAT
       part, which has no pole; the reject end follows the sign of V16 - 600 mV.
     - Procedure tests: a part with its PTAT part 16% off lands within 1 mV; readings of
       0.80, 0.824, 0.85 and 0.9 V name code 0.
   * - R5
     - Quantization is half the local step, not half the mean LSB.
     - serious
     - The accuracy budget uses the local step; the code is chosen on the predicted output.
     - ``accuracy`` (30 samples, three corners, three supplies).
   * - R6
     - A closed switch adds its on-resistance, and the count of closed switches changes
       at the major carry.
     - serious
     - Each bit has a pass switch in series with its segment and a bypass switch across
       both, so one switch of every bit conducts at every code, and the switches are wide
       (320 um) so that their resistance moves little with the corner.
     - ``make code-sweep``: all 32 codes at 27 C at each corner against the procedure's law.
       Met at tt; open at slow_cold and fast_hot (pending; Design failures, "Trim law off at
       the slow and fast corners").
   * - R7
     - The OTA offset reaches VBG with a gain of 5.15, not 4.
     - serious
     - Gain 5.2 in the noise and TC budgets; the OTA input pair is 340 um2 a device.
     - ``make ota-offset`` (plus and minus 5 mV on one OTA gate, 5.22 to 5.29 over the three
       corners); ``noise`` at tt and slow_cold, which prints every device's density in its
       log.
   * - R8
     - A 170 um2 input pair alone gives 0.42 mV offset sigma.
     - serious
     - The pair is 340 um2 a device (10u/34u).
     - ``tc`` over 30 samples; the offset spread over 30 samples is not printed apart yet.
   * - R9
     - M3's drain sits at 0.6 V and M1's at VBE(T), so the mirror ratio drifts over
       temperature.
     - serious
     - A PMOS cascode on M3 whose gate sits one NMOS VGS below va, so M3's drain follows
       M1's. Longer legs were tried first and cost the core loop its phase margin.
     - ``make mirror-ratio`` prints I3/I1 at -40, 27 and 85 C on the core's own nodes.
   * - R10
     - The TC budget left out M1 against M2 and the buffer offset, and summed at 2.2 sigma.
     - serious
     - Budget redone at 2.9 sigma with every term.
     - ``tc`` (30 samples, three corners).
   * - R11
     - npn13G2 with selft=1 stalls at zero current and at -40 C.
     - serious
     - selft=0 on every npn13G2 instance.
     - ``startup`` at slow_cold on the schematic. The extracted core is not drawn yet.
   * - R12
     - The resistive state is a valid DC solution, on which pm_core and noise pass.
     - serious
     - Every small-signal bench prints the drop across R0 and VREF, held by the project's
       own ``state_*`` rows at every corner; the trim commands exit non-zero on any other
       state. With the start-up's injector held off, a hand run of the loop bench at tt
       still found one solution, because the error amplifier's resistive load pulls vg low
       when the core is balanced at low current.
     - The ``state_*`` rows; the faults ``pm_core_forced_resistive`` and
       ``noise_forced_resistive`` (the state forced by a source on vg must fail them); the
       row ``dc_solutions`` (the loop broken at vg has one solution at every corner).
   * - R13
     - One trim bench sweeping temperature at every supply wastes 180 of 270 sweeps.
     - serious
     - ``trim`` and ``trim_tc`` are separate commands; the fault is aimed at the start-up row.
     - The whole sign-off run, its time recorded in the README (on 8 cores; the run on 2
       cores is not done yet and is listed in ``signoff/pending``).
   * - R14
     - Floating-point ties can flip with the candidates' order.
     - minor
     - A tie is an equal predicted distance within 1 uV and goes to the lower code.
     - Procedure tests with ties given in both orders.
   * - C1
     - The start-up row times VREF to 1% of a final value that the plan never defines, so a
       core resting in the resistive state at 200 mV passes it, and the idd row too.
     - serious
     - The final value is VREF at the end of the start-up transient, and both transients
       print it with the drop across R0.
     - The rows ``state_startup_r0``, ``state_startup_vref`` (every corner) and
       ``state_idd_r0``, ``state_idd_vref`` (typical, where idd runs).
