Design review
=============

The plan was reviewed before any circuit was designed, and again by a second reading of the plan and
the specification. Each fault found is listed below with its failing case, its severity, the fix,
the bench or test that covers it and the state of that test. A state names the run that gave it.
Every figure here is from the schematic, at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - NODE on INN and VREF on INP make the loop positive, so NODE runs to a rail.
     - serious
     - NODE drives INP, the input on the load's diode side.
     - ``benches/polarity.sp`` (NODE released from 0 V and 0.6 V at codes 1, 64, 127);
       ``benches/loop.sp`` prints ``dc_return_sign``.
     - Passes at tt: NODE within 0.7 mV of VREF in all six runs, sign +1
       (``make bench BENCH=polarity``, ``make bench BENCH=loop``).
   * - 2
     - A 5 uA tail against 4.6 uS of gm0 at code 1 gives about -75 degrees of phase margin.
     - serious
     - 55 nA tail from the mirror, Cc of 10 pF (MIM), Rz of 220 kohm (res_high_po).
     - ``benches/loop.sp`` (pm at codes 1, 2, 8, 64, 127, every corner); ``benches/step.sp``
       (0 to 1, 63 to 64).
     - Phase margin passes at every corner: worst 66.3 degrees at code 1 at ff_hot, 71.5 at tt
       (``signoff run signoff/codebias.toml``). The 0 to 1 step at tt is open: after about 45 us of
       slew from NGATE at VSS it overshoots once by 30% (0.3 LSB) and settles within 0.25 LSB in
       181 us, without ringing (``make bench BENCH=step``).
   * - 3
     - A break at NGATE sees two high impedances and drops the Miller load.
     - serious
     - Break at INP: 1e12 H from NODE, 1 F injection, replica of the input pfet's cgg on NODE.
       ``tools/phase_margin.py`` is tested on an analytic two-stage Miller loop.
     - ``tests/test_phase_margin.py``; PM at code 64 against the 63 to 64 step.
     - Passes: 16 pytest cases. At code 64 the margin is 93.4 degrees, which predicts no
       ringing, and the 63 to 64 step at tt shows none: OUT0 is within 0.25 LSB 0.6 us after the
       edge, after a 3.5 LSB charge-injection glitch, and then drifts by 0.1 LSB over 300 us. That
       slow tail is what ``overshoot_pct`` reads (33%); its cause is not found yet.
   * - 4
     - A cascode replica at the level current puts the mirror drains 55 to 100 mV below NODE.
     - serious
     - The level diode runs at full-scale density (W/L 5/1 against the cascodes' 40/1), with a
       15 mV step above the tap.
     - ``benches/sweep.sp`` prints ``drain_margin_mv`` (row ``mirror_drains``, min 0) and
       ``ratio_spread_pct`` (row ``output_ratio``, max 0.3%).
     - Drains: passes, at least 14 mV above NODE at every corner. Ratio: open, 2.09% at tt
       (1.0228 at code 1 to 1.0017 at code 127), because nfet_01v8 in the 8 to 20 um bin shows
       2.2% for the 165 mV drain step at 155 nA whatever its length. INL without mismatch is 0.13 LSB
       at tt and 0.38 LSB at ss_cold. Listed in ``signoff/pending``.
   * - 5
     - The loop pins NODE, so the sweep cannot show the pinch-off margin.
     - serious
     - ``benches/pinch.sp`` forces NODE through a res_high_po and sweeps it.
     - Row ``pinch_margin`` (margin_v at least 0.15 V at ff_hot); ``split_slope`` printed.
     - Open: margin_v is -0.034 V at ff_hot (0.084 V at tt, 0.098 V at ss_cold); split_slope
       is -0.44 %/V at ff_hot. Listed in ``signoff/pending``.
   * - 6
     - Units of 60 to 200 um2 give an MSB split sigma near 0.2%, so the worst of 30 samples
       reaches 0.58 LSB.
     - serious
     - Units of 461 um2 (48/9.6 um).
     - Rows ``dnl`` and ``inl`` (30 samples a corner); stretch row ``msb_step_sigma``.
     - Open at the corners: worst DNL over 30 samples 0.21 LSB at tt, 0.68 at ss_cold and
       0.79 at ff_hot, mostly the kit model's systematic MSB error left by the tt switch trims. The
       sigma of the 63 to 64 step is 0.07 to 0.16 LSB. Rows run on the schematic until the ladder
       is drawn. Listed in ``signoff/pending``.
   * - 7
     - The output-match budget used strong-inversion mismatch, but the sinks run in weak to
       moderate inversion.
     - serious
     - Sinks of 1,280 um2 (160/8 um).
     - Row ``output_match`` and the five pair rows ``output_match_01`` to ``output_match_23``.
     - Passes at tt: sigma 0.26% for OUT0 less OUT3, 0.21 to 0.29% for the other pairs
       (30 samples).
   * - 8
     - VREF is PTAT and leaves the 0.15 to 0.30 V window at a corner.
     - serious
     - VREF centred at 0.21 V at 27 C; OTA offset sigma about 1.1 mV (from the kit's mismatch
       constants, and 1.09 mV over 60 seeds in a plain ngspice deck of the OTA that is not kept).
     - Row ``node_window`` at every corner.
     - Passes: NODE from 0.166 V (ss_cold) to 0.290 V (ff_hot), 0.215 V at tt.
   * - 9
     - Ninety mismatch sweeps that each load the kit would outrun the 30-minute aim.
     - serious
     - One ngspice process a sample, 128 operating points with alter, only the needed vectors saved.
     - Bench times in the README; the whole ``signoff run`` within 25 minutes on 8 cores.
     - Passes: the whole ``signoff run`` took 2 min 15 s on 8 cores; the bench times are in the
       README.
   * - 10
     - At code 0 the OTA rails NGATE to VSS, and the next code must slew back.
     - moderate
     - None needed beyond the loop's slew, which the datasheet gives.
     - Row ``code0_leakage`` (i0_lsb at most 0.5); ``benches/step.sp`` 127 to 0 and 0 to 1.
     - Passes: i0_lsb at most 0.015 LSB (ff_hot). The 127 to 0 step at tt settles within
       0.25 LSB in 164 us.
   * - 11
     - A failed operating point silently becomes a transient one.
     - moderate
     - ``tools/linearity.py`` fails on any failed operating point in the log and on a short or garbled
       data file; supply current comes from a settled transient.
     - ``tests/test_linearity.py`` (a log with a transient operating point, a garbled and a short
       data file).
     - Passes (``make pytest``).
   * - 12
     - At ss, 1.62 V and 125 C the ladder needs the most voltage while I_top is highest, and no row
       held the TOP mirror in saturation there.
     - serious
     - Ladder and TOP mirror checked at 125 C and 1.62 V for slow and fast process.
     - Row ``top_saturation_hot``: V_SD less V_DSAT of the TOP devices at code 127, at least 50 mV.
     - Passes: 0.42 V at ss and 0.46 V at ff, at 125 C and 1.62 V. The case did not fail in this
       design, whose V_TOP is 1.07 V at ss_cold rather than the plan's 1.18 V; the row holds it.
   * - 13
     - The match figure divided the OUT0 to OUT3 difference by sqrt(2) and read two outputs only.
     - serious
     - ``mismatch_pct`` is the undivided difference of OUT0 and OUT3 in percent of the mean; the
       other five pairs are printed too.
     - Rows ``output_match`` and ``output_match_01`` to ``output_match_23``, sigma at most 1.0%.
     - Passes at tt: sigma 0.26% for OUT0 less OUT3, 0.21 to 0.29% for the other pairs
       (30 samples).
