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
       ``startup_injector`` (at most 1.5 nA); the fault ``startup_switch_on_flag``; the
       ``startup_ramp_*`` rows (ramps of 1 us, 10 us and 1 ms at codes 0, 16 and 31) and the
       ``startup_resistive_*`` rows at every corner; ``make startup-mc`` (30 samples at each
       corner, Block benches).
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
     - ``make ota-offset`` (plus and minus 5 mV on one OTA gate, 5.385 to 5.425 over the
       five corners); ``noise`` at tt, slow_cold and slow_hot, which prints every device's
       density in its log.
   * - R8
     - A 170 um2 input pair alone gives 0.42 mV offset sigma.
     - serious
     - The pair is 340 um2 a device (10u/34u).
     - ``tc`` over 30 samples; ``make trim-yield`` prints the amplifier's offset (``vos``)
       of each of 30 mismatch samples at each corner, from the model bench's block benches.
   * - R9
     - M3's drain sits at 0.6 V and M1's at VBE(T), so the mirror ratio drifts over
       temperature.
     - serious
     - A PMOS cascode on M3 whose gate sits one NMOS VGS below va, so M3's drain follows
       M1's. Longer legs were tried first and cost the core loop its phase margin.
     - ``make mirror-ratio`` prints I3/I1 at -40, 27 and 85 C on the core's own nodes. The
       model bench takes I3/I1 at -40, 27 and 85 C from the mirror biased at the core's
       levels, and the row ``model`` holds the model to the transistors over temperature.
   * - R10
     - The TC budget left out M1 against M2 and the buffer offset, and summed at 2.2 sigma.
     - serious
     - Budget redone at 2.9 sigma with every term.
     - ``tc`` (30 samples, three corners).
   * - R11
     - npn13G2 with selft=1 stalls at zero current and at -40 C.
     - serious
     - selft=0 on every npn13G2 instance.
     - ``startup`` at slow_cold on the schematic and on the extracted core. Magic's
       extraction drops ``selft=0``, so the netlist that signoff simulates for tx_core
       (``tools/own_netlist.py``, built by ``make layout``) puts it back on every npn13G2.
   * - R12
     - The resistive state is a valid DC solution, on which pm_core and noise pass.
     - serious
     - Every small-signal bench prints the drop across R0 and VREF, held by the project's
       own ``state_*`` rows at every corner; the trim commands exit non-zero on any other
       state. The loop bench counts the core's DC solutions with the start-up live and, in
       ``loop_dc_core``, held off (design review D9).
     - The ``state_*`` rows; the faults ``pm_core_forced_resistive`` and
       ``noise_forced_resistive`` (the state forced by a source on vg must fail them); the
       row ``dc_solutions`` (the loop broken at vg has one solution at every corner).
   * - R13
     - One trim bench sweeping temperature at every supply wastes 180 of 270 sweeps.
     - serious
     - ``trim`` and ``trim_tc`` are separate commands; the fault is aimed at the start-up row.
     - The whole CI run on a clean clone held to two cores (``taskset -c 0,1``), its time
       recorded in the README: 22 min 15 s and 43.3 CPU minutes (commit 66be7e1). The
       1000-draw yield is ``make trim-yield``, which evaluates every draw in one ngspice
       library loaded into one Python process.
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

Review of the first circuit
---------------------------

The circuit as first built was read as netlists and run bench by bench, one corner at a
time, with decks changed by hand where a figure was missing. Each finding is closed by the
change named in the Fix column, and covered by the test or run in the last.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - PSRR 37.2 to 37.4 dB at 10 kHz: the error amplifier's resistive load held vg to VSS,
       so above the loop's bandwidth the mirrors' VSG followed VDD.
     - serious
     - The second stage's load is a cascoded current sink copied from the va side's load,
       so vg follows VDD. A second path was found on the way: the off trim switches' gates
       at VDD coupled the supply into R0 (-38.6 dB at 10 kHz alone), so the switch gates
       now swing to a quiet rail that follows the core (Design failures, "Core supply
       rejection"). The sink's cascode is regulated, which holds its source still and
       met the row at ss, 85 C and 1.08 V too.
     - ``psrr`` at five corners and codes 0, 16 and 31 (54.1 dB at worst) and at the
       crossings (``make crossings``, 55.9 dB at worst); the stretch row ``psrr_1meg``;
       ``dc_solutions``; ``startup`` at slow_cold.
   * - D2
     - Core loop gain margin 3.9 to 4.2 dB at slow_cold; a step into vg rang at 0.77 MHz.
     - serious
     - Miller capacitor and nulling resistor sized with the new second stage for both
       margins, a fast sink path, and an RC on va that matches R0's lag on vb.
     - ``pm_core`` prints ``gm_db`` at codes 0, 16 and 31; the rows ``gm_core`` and
       ``gm_buffer`` (at least 10 dB, every corner; 12.5 dB at fast_cold); ``make crossings``
       (13.8 dB at ss, -40 C, 1.08 V with the passives fast, the thinnest crossing).
   * - D3
     - VREF overshot by 43% from the 10 us ramp at slow_cold and by 290 mV from a 1 us
       ramp.
     - serious
     - The start-up holds the amplifier's second stage and the buffer's output stage while
       it pulls vg down slowly, senses Q1 rather than Q8, and releases with hysteresis.
     - The rows ``startup_overshoot``, ``startup_ramp_overshoot`` and
       ``startup_resistive_overshoot`` (at most 10%, every corner); ``make startup-mc`` and
       ``make crossings``. Open on 1 ms ramps at tt, slow_cold and fast_cold, and for four of
       300 mismatch starts at fast_hot and fast_cold (``signoff/pending``).
   * - D4
     - Operating points converged only through ngspice's transient fallback at slow_cold,
       up to 1.6 mV off the settled circuit.
     - serious
     - Two kit resistors had one node with no DC path but a capacitor, which stops Newton
       at -40 C: the start-up's lag RC now has its capacitor on va and its resistor on VSS.
       The benches guess the start-up and rail nodes, and every simulation runs with an
       absolute tolerance of 0.1 pA and a 1e12 ohm node shunt. The trim commands refuse an
       operating point that needed the fallback.
     - No transient-fallback note in the sign-off; ``op_check`` (operating point against a
       400 us settled transient, Block benches).
   * - D5
     - The frame's trim pins stood above a ramping supply.
     - minor
     - The pins follow the ramped supply through 1 kohm.
     - ``startup``, ``startup_ramp`` and ``idd`` at codes 0, 16 and 31.
   * - D6
     - tx_buf's tail and sink carried m=2 and m=4.
     - minor
     - Separate unit instances.
     - ``buf_cl`` and ``pm_buf`` at every corner and crossing (Block benches). The offset
       over 100 samples was not run again on this circuit.
   * - D7
     - tx_buf's input cascodes left saturation at 85 C and 1.08 V.
     - minor
     - Cascode gates a fixed step above a replica of the tail, a 9 uA tail and a wider
       load.
     - ``buf_ol`` and ``buf_cl`` at every corner and crossing (Block benches).
   * - D8
     - Writing the code while VREF is in use swung VREF by 58 to 85 mV.
     - minor
     - Make-before-break drivers (cross-coupled NOR gates). The rise of the switch gates
       now draws on the quiet rail, so VREF still moves by tens of mV, and the code must be
       written before VREF is used.
     - ``code_change`` with the row ``code_change_excursion`` (open, ``signoff/pending``).
   * - D9
     - The loop bench ran with the injector live only.
     - minor
     - The bench counts the DC solutions with the start-up live (``loop_dc``) and held off
       (``loop_dc_core``).
     - ``dc_solutions`` at every corner; ``make loop-dc-core`` (Block benches).

Review of the changed error amplifier and start-up
--------------------------------------------------

The plan of the new second stage, start-up and trim-gate rail was read, with its netlists,
by a reviewer who had no part in it, against the specification alone, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At slow_cold the PMOS that tied nd2 to nd1 during the hold barely conducts, and a
       sample whose amplifier offset favours va by about 1 mV stalls with Q1 at a few nA
       and the kick on for good.
     - fatal
     - The hold now opens MP2's source switch and turns the sink's cascode off, so the
       second stage carries nothing while the start-up acts, whatever its mismatch; the
       sink is released before MP2.
     - ``make startup-mc`` (30 samples at each corner, from the ramp and from the resistive
       state; Block benches).
   * - E2
     - A code write that lifts five switch gates pulls the quiet rail down to about 0.14 V.
     - minor
     - The rail's capacitor was raised from 0.9 to 5 pF; the rest is a datasheet rule.
     - ``code_change`` at every corner (``code_change_excursion``, open).
   * - E3
     - flag couples to VDD through about 31 fF, leaving 0.1 V to the kick's trip on a 1 us
       ramp.
     - minor
     - flag's capacitor is 96 fF and it has a hysteresis once released.
     - ``startup_ramp`` at 1 us at every corner and at the crossings.
   * - E4
     - Some devices are drawn longer than the kit's stated length range.
     - minor
     - The new devices use series stacks of 8 um at most. The kit's ngspice model files on
       this machine carry no length bound, and the landed input pair runs at 34 um.
     - Not covered by a test; listed here.

Review of the corners, the drawn core and the model
---------------------------------------------------

The macro with its drawn core was run where a trimmed part in a radio works, at the crossings
of the ranges, at every trim code and at light loads, and its netlists and documents were
read. Each finding is closed by the change in the Fix column, or stays open in
``signoff/pending`` where the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - PSRR at ss, 85 C, 1.08 V fell with the code, to 42.8 dB at code 31. M3's cascode
       took its gate from va, and near 85 C VBG rises above va, so the cascode left
       saturation and M3's output conductance differed from M1's.
     - serious
     - All three legs are cascoded from one bias a fixed step below VDD, and each leg has a
       source resistor. slow_hot and fast_cold are sign-off corners, and the PSRR row holds
       at codes 0, 16 and 31.
     - ``psrr`` at five corners and codes 0, 16 and 31 (locked row ``psrr``).
   * - G2
     - The buffer's gain margin fell to 7.4 dB at loads under 1 pF.
     - serious
     - A capacitor on the mirror-side cascode source matches the compensation capacitor,
       an RC damps the output stage's gate, and bleeds keep both cascodes on while the
       start-up holds the buffer.
     - The rows ``pm_buffer_loads`` and ``gm_buffer_loads`` at 0.5, 2 and 10 pF, every
       corner; ``buf_cl`` prints the closed-loop peaking and a 5 mV step at 0.5 pF.
   * - G3
     - Trim yield 996 of 1000 on the model, because Q1 had two units at 10% area sigma
       each.
     - serious
     - Q1 and Q8 have 4 and 32 units in an 8 by 8 array with a ring of dummies, and R1 and
       R3 were resized for the lower current density.
     - ``make trim-yield`` (Block benches); ``trim_range`` at three corners.
   * - G4
     - The start-up overshot by 20% at ff, -40 C, 1.32 V, because the pull-down on the
       mirror gates drew its current from a PMOS whose gate was on VSS.
     - serious
     - Not fixed. With the leg cascodes and the new amplifier the 10 us ramp and the
       resistive state read at most 3.8% and 4.4% at fast_cold, but 1 ms ramps overshoot
       by up to 26.3% there. Two new cells were tried and not kept (Design failures,
       "Start-up at five corners", and the review below).
     - The start-up rows at five corners, ramps of 1 us, 10 us and 1 ms at codes 0, 16
       and 31; ``make startup-mc`` at five corners; ``make crossings``;
       ``signoff/pending``.
   * - G5
     - The output noise peaked near the core loop's unity gain and its integrated value was
       given nowhere.
     - serious
     - The mirror legs have source resistors and the amplifier's loads and pair are larger;
       the noise bench prints the integrated noise, the highest density above 10 kHz and
       each group's flicker share.
     - ``noise`` at five corners; the datasheet's noise table.
   * - G6
     - A supply step of 0.24 V in 100 ns moved VREF by 31 to 40 mV.
     - minor
     - Larger mirror gates and the leg cascodes make vg follow VDD at high frequency.
     - ``line_step`` at five corners; the stretch row ``psrr_1meg``.
   * - G7
     - The tester procedure had no command line, and the procedure and the trim yield
       disagreed on what a reject is.
     - minor
     - ``python3 -m texora.trim`` prints the code and margin and exits non-zero on a bad
       reading. A part with less than 1 LSB of margin is a reject in the procedure, the
       yield and the datasheet alike.
     - ``tests/test_trim_command.py`` on the readings in ``tests/cases/trim``.
   * - G8
     - The last verdict line of CI was ``SIGNOFF PASS tx_core`` while texora was open, and
       the datasheet gave different figures for one condition.
     - minor
     - CI prints one verdict a configuration with texora's last, and every figure names
       its run.
     - ``.ci/run``; reading of the README and datasheet.
   * - G9
     - The model gives 600 mV at VDD = 0 and draws no current.
     - minor
     - Not fixed here. The model gains VDD and power-down in the next version.
     - Not covered yet; ``signoff/pending``.
   * - G10
     - Two comments were wrong: the trim drivers' off gates are not 0.2 V above their
       channels at slow_cold, and XMC3 was below its VDSAT at tt already.
     - minor
     - Both comments were corrected (XMC3 is gone with the new leg cascodes).
     - Reading.
   * - G11
     - Output noise at 10 kHz read 1.070 uV/rtHz at ss, 85 C, 1.08 V, where the noise row
       had not run.
     - serious
     - As G5. The noise row holds at slow_hot as well as tt and slow_cold.
     - ``noise`` at tt, slow_cold and slow_hot (locked row ``noise``).
   * - G12
     - A core stopped after settling (vg held at VDD) is not restarted: flag keeps its
       high level with both currents zero, and VREF rests above 600 mV.
     - minor
     - The datasheet says the start-up acts at power-up only.
     - No bench.

Review of the servo start-up
----------------------------

The second replacement of the start-up (a servo on a half-leg replica of the va branch, a
diode on vg, a supply check on the release and a three-stage late chain) was reviewed by
reading and hand calculation against the specification, before its mismatch run. The
cell was not kept, for the reasons that S1 and the operating-point failure give (Design
failures, "Start-up at five corners"). The findings stand for any later cell that reuses
these parts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The supply check compares one npn13G2 against one at a ratio of 0.9. A part with
       the reference about two sigma strong never releases, at any corner and ramp.
     - serious
     - Set the ratio by geometry near 0.7 with arrays of npn, and more headroom.
     - ``make startup-mc`` on the servo cell: 34 of 150 starts stayed held. With four
       units a side, 0.7 and 400 kohm, one slow_cold sample of 30 still stayed held.
   * - S2
     - At fast_hot the release could stall, because XMN4 and XMN3 sink tens of nA from
       flag with their gates at 50 to 60 mV and 5 mV.
     - serious
     - Drive both gates from logic levels.
     - ``startup`` and ``startup_ramp`` at fast_hot on the servo cell: the nominal part
       released in 9.4 us. Not seen over 30 samples at tt and slow_hot with S1's fix.
   * - S3
     - The diode's PMOS switch XMUS leaks into vg once settled, 0.75 to 8.9 nA at
       fast_hot by hand.
     - minor
     - Two PMOS in series with the middle node pulled to VSS.
     - ``startup_injector`` on the servo cell read 0.31 nA at fast_hot.
   * - S4
     - At slow_cold the kick inverter's trip lies only 7 to 23 mV above late's, so kick
       can fall before late and leave vg undriven for tens of ns.
     - minor
     - Make kick fall only after late has fallen.
     - Not measured, as the cell was not kept.

