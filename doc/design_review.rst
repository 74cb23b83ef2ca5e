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
     - PM_RESULT
   * - 3
     - A break at NGATE sees two high impedances and drops the Miller load.
     - serious
     - Break at INP: 1e12 H from NODE, 1 F injection, replica of the input pfet's cgg on NODE.
       ``tools/phase_margin.py`` is tested on an analytic two-stage Miller loop.
     - ``tests/test_phase_margin.py``; PM at code 64 against the 63 to 64 step.
     - STEP_RESULT
   * - 4
     - A cascode replica at the level current puts the mirror drains 55 to 100 mV below NODE.
     - serious
     - The level diode runs at full-scale density (W/L 5/1 against the cascodes' 40/1), with a
       15 mV step above the tap.
     - ``benches/sweep.sp`` prints ``drain_margin_mv`` (row ``mirror_drains``, min 0) and
       ``ratio_spread_pct`` (row ``output_ratio``, max 0.3%).
     - RATIO_RESULT
   * - 5
     - The loop pins NODE, so the sweep cannot show the pinch-off margin.
     - serious
     - ``benches/pinch.sp`` forces NODE through a res_high_po and sweeps it.
     - Row ``pinch_margin`` (margin_v at least 0.15 V at ff_hot); ``split_slope`` printed.
     - PINCH_RESULT
   * - 6
     - Units of 60 to 200 um2 give an MSB split sigma near 0.2%, so the worst of 30 samples
       reaches 0.58 LSB.
     - serious
     - Units of 461 um2 (48/9.6 um).
     - Rows ``dnl`` and ``inl`` (30 samples a corner); stretch row ``msb_step_sigma``.
     - DNL_RESULT
   * - 7
     - The output-match budget used strong-inversion mismatch, but the sinks run in weak to
       moderate inversion.
     - serious
     - Sinks of 1,280 um2 (160/8 um).
     - Row ``output_match`` and the five pair rows ``output_match_01`` to ``output_match_23``.
     - MATCH_RESULT
   * - 8
     - VREF is PTAT and leaves the 0.15 to 0.30 V window at a corner.
     - serious
     - VREF centred at 0.21 V at 27 C; OTA offset sigma about 1.1 mV.
     - Row ``node_window`` at every corner.
     - VNODE_RESULT
   * - 9
     - Ninety mismatch sweeps that each load the kit would outrun the 30-minute aim.
     - serious
     - One ngspice process a sample, 128 operating points with alter, only the needed vectors saved.
     - Bench times in the README; the whole ``signoff run`` within 25 minutes on 8 cores.
     - TIME_RESULT
   * - 10
     - At code 0 the OTA rails NGATE to VSS, and the next code must slew back.
     - moderate
     - None needed beyond the loop's slew, which the datasheet gives.
     - Row ``code0_leakage`` (i0_lsb at most 0.5); ``benches/step.sp`` 127 to 0 and 0 to 1.
     - I0_RESULT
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
     - HOT_RESULT
   * - 13
     - The match figure divided the OUT0 to OUT3 difference by sqrt(2) and read two outputs only.
     - serious
     - ``mismatch_pct`` is the undivided difference of OUT0 and OUT3 in percent of the mean; the
       other five pairs are printed too.
     - Rows ``output_match`` and ``output_match_01`` to ``output_match_23``, sigma at most 1.0%.
     - MATCH_RESULT
