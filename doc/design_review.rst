Design review
=============

The plan was reviewed before any circuit was designed (findings 1 to 11), again after the first
cut and the changed plan (findings 12 to 20, the numbers of the design review), by a second
reading of the plan and the specification (rows 21 and 22), by a later review of the model
and the documents and of the plan beyond the specification (rows 23 to 32, 28 to 30 on the
nanoamp variant), and by a review of the fast outputs and the nanoamp variant run outside CI
(rows 33 to 38). Each fault found is listed below with its
failing case, its severity, the fix, the bench or test that covers it and the state of that test. A
state names the run that gave it. Every figure here is from the schematic, at tt unless a corner is
named.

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
       ``benches/loop.sp`` prints ``dc_return_sign``; the planted fault ``ota_inputs_exchanged``
       (the OTA's inputs swapped, a patch on a copy) must fail row ``ota_sign`` (the OTA bench's
       polarity). It failed row ``polarity`` until the polarity bench's transients took 12 minutes
       a corner with the fault on the fast-output loop, then row ``function_tt`` until the
       down-step pass lifted the faulty loop into a cycle in which the sweep measures nothing.
     - Passes: NODE within 0.25 to 0.76 mV of VREF in all 18 runs at tt, ss_cold and ff_hot, sign +1
       at every corner (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``). With the fault applied, NODE misses VREF by 208 to 1201 mV and the row
       fails (``signoff run signoff/codebias.toml``, fault section); on the fast-output loop the
       code sweep at tt reads 83 bad codes with NODE near VSS (``signoff sim
       signoff/codebias.toml sweep --corner tt --samples 0`` on a copy with the patch applied). With
       the down-step pass the OTA bench reads ``dc_sign`` -1 at tt, ss_cold and ff_hot on a copy
       with the patch applied (``signoff sim signoff/codebias.toml ota --corner tt,ss_cold,ff_hot
       --samples 0``).
   * - 2
     - A 5 uA tail against 4.6 uS of gm0 at code 1 gives about -75 degrees of phase margin.
     - serious
     - 55 nA tail from the mirror, Cc of 10 pF (MIM), Rz of 220 kohm (res_high_po).
     - ``benches/loop.sp`` (pm at codes 1, 2, 8, 64, 127, every corner); ``benches/step.sp``
       (0 to 1, 63 to 64, 127 to 0).
     - Phase margin passes at every corner: worst 68.8 degrees at code 1 at ff_hot, 72.1 at tt and
       72.9 at ss_cold (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``). The 0 to 1 step at tt slews from NGATE at VSS, overshoots once by 35%
       (0.35 LSB) and settles within 0.25 LSB in 154 us, without ringing.
   * - 3
     - A break at NGATE sees two high impedances and drops the Miller load.
     - serious
     - Break at INP: 1e12 H from NODE, 1 F injection, replica of the input pfet's cgg on NODE.
       ``tools/phase_margin.py`` is tested on an analytic two-stage Miller loop.
     - ``tests/test_phase_margin.py``; PM at code 64 against the 63 to 64 step.
     - Passes: the pytest cases pass (``make pytest``). At code 64 the margin is 94.0 degrees at tt,
       which predicts no ringing. The earlier state of this row read the step's 33% overshoot as a slow
       tail of unknown cause and marked the test passed: the tail was the trapezoidal rule's ringing after
       the switches' charge glitch (doc/design-notes.md, "Slow tail after a code step"), so the step had not
       been measured. With gear integration and the overshoot read after the glitch (finding 18), the 63
       to 64 step at tt settles within 0.25 LSB 0.48 us after the edge with 9.7% overshoot (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``).
   * - 4
     - A cascode replica at the level current puts the mirror drains 55 to 100 mV below NODE.
     - serious
     - First a level diode at full-scale density; now ``codebias_casc`` (finding 15), whose loop holds
       a replica's mirror drain at NODE.
     - ``benches/sweep.sp`` prints ``drain_margin_mv`` (row ``mirror_drains``, min 0, and row
       ``mirror_drains_hv``, the same at ss_cold with 1.98 V) and ``ratio_spread_pct`` (row
       ``output_ratio``, max 0.3%).
     - Passes at the three corners: ratio spread 0.069% at tt; the lowest mirror drain sits 1.34 mV
       above NODE at tt, 0.71 mV at ss_cold and 2.65 mV at ff_hot (``signoff sim
       signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3``). The replica's
       cascode runs at 1.25 times the outputs' density by unit count, which covers the cascode OTA's
       finite gain (43 dB) and the cascodes' drain-induced shift (doc/attempts/mirror-drains.md).
       Open at ss, 1.98 V, -40 C: the drains sit 0.91 mV below NODE (row ``mirror_drains_hv``,
       ``signoff sim signoff/codebias.toml sweep --corner ss_cold --samples 0``), out of reach after
       three attempts at that crossing and listed in ``signoff/pending``.
   * - 5
     - The loop pins NODE, so the sweep cannot show the pinch-off margin.
     - serious
     - ``benches/pinch.sp`` reads the EKV pinch-off of one arm unit (finding 13) and forces NODE
       through a res_high_po to read the split's knee.
     - Rows ``pinch_margin`` (ff_hot) and ``pinch_margin_low_supply`` (ff, 1.62 V, 125 C), at least
       0.15 V; stretch rows ``pinch_knee`` and ``node_shift``.
     - Passes: margin_v 0.228 V at ff_hot and 0.179 V at ff, 1.62 V, 125 C (0.361 V at tt). The knee
       margin is 0.195 V at tt and 0.121 V at ff_hot, a stretch row (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``).
   * - 6
     - Units of 60 to 200 um2 give an MSB split sigma near 0.2%, so the worst of 30 samples
       reaches 0.58 LSB.
     - serious
     - Units of 200 um2 (10/20 um) in a segmented ladder, where the three top bits are split by the
       copies' symmetry (finding 12).
     - Rows ``dnl`` and ``inl`` (30 samples a corner); stretch row ``msb_step_sigma``.
     - Rows ``dnl``, ``inl`` and ``msb_step_sigma`` of one run of ``signoff run
       signoff/codebias.toml`` on the extracted ladder are in ``doc/results.md`` (finding 25). On the schematic,
       before the sinks were built of units, the worst DNL was 0.247, 0.235 and 0.292 LSB
       (``signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot -j 8``).
   * - 7
     - The output-match budget used strong-inversion mismatch, but the sinks run in weak to
       moderate inversion.
     - serious
     - Sinks of 1,280 um2 (160/8 um).
     - Row ``output_match`` and the five pair rows ``output_match_01`` to ``output_match_23``.
     - Passed at tt in the earlier runs: sigma 0.26% for OUT0 less OUT3, 0.21 to 0.29% for the other
       pairs (30 samples). The sinks did not change in this step; the rows run again in each
       ``signoff run signoff/codebias.toml``.
   * - 8
     - VREF is PTAT and leaves the 0.15 to 0.30 V window at a corner.
     - serious
     - VREF is now nearly flat (finding 14): a diode's falling V_GS over a PTAT drop, a quarter of it
       taken from a tap string.
     - Row ``node_window`` at every corner; the crossings (doc/crossings.md).
     - Passes: NODE from 0.1785 to 0.1819 V over codes 1 to 127 at tt, ss_cold and ff_hot, and 0.174
       to 0.185 V over the 90 mismatch samples (``signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot -j 8``).
   * - 9
     - Ninety mismatch sweeps that each load the kit would outrun the 30-minute aim.
     - serious
     - One ngspice process a sample, one DC sweep of the code (128 points), only the needed vectors
       saved; the drive cell's equal fingers written as one device each.
     - Bench times in the README; the whole ``signoff run`` within 25 minutes on 8 cores.
     - Missed since the fast output loop: the codebias rows took 74 min in the CI run of commit
       089a025, where the earlier loop's run (commit a82e544) took 9 min 10 s of a 14 min 40 s
       ``.ci/run``. The sweeps need gmin stepping at many more points (doc/design-notes.md, "Sweeps
       slower with the fast loop"); the run stays within CI's 2 hours.
   * - 10
     - At code 0 the OTA rails NGATE to VSS, and the next code must slew back.
     - moderate
     - First none beyond the loop's slew; then the code-0 park of finding 31, which keeps NGATE near
       the code-1 level through code 0, and outputs steered off their pins at code 0.
     - Row ``code0_leakage`` (i0_lsb at most 0.5); row ``step_settle_code0`` (127 to 0, 0 to 1,
       0 to 127 and 1 to 0 within 10 us).
     - Passes in the CI run that ``doc/results.md`` names.
   * - 11
     - A failed operating point silently becomes a transient one.
     - moderate
     - ``tools/linearity.py`` fails on any failed operating point in the log and on a short or garbled
       data file; supply current comes from a settled transient.
     - ``tests/test_linearity.py`` (a log with a transient operating point, a garbled and a short
       data file).
     - Passes (``make pytest``).
   * - 12
     - The kit's pfet cards miss the pseudo-resistor superposition by 0.8% a unit, so equal units
       give the MSB 1.1 to 1.7% too much of TOP; the first cut's switch widths fitted this at tt only and
       left 0.68 and 0.79 LSB of worst DNL at ss_cold and ff_hot.
     - serious
     - The width fit and ``tools/ladder_trim.py`` are removed. Eight identical 4-bit R-2R copies of
       equal 10/20 um units share TOP: four switch on C6, two on C5, one on C4, and the last is a true
       4-bit ladder on C3 to C0. ``cells/codebias_ladder.py`` writes the cell.
     - Rows ``function``, ``dnl`` and ``inl`` at tt, ss_cold and ff_hot over 30 samples;
       ``benches/superposition.sp`` prints the cards' error (stretch row ``unit_superposition``).
     - Passes on the extracted ladder: no bad code at any corner, DNL without mismatch 0.186, 0.144
       and 0.260 LSB (``make plots``); the worst DNL of 30 samples is row ``dnl`` in
       ``doc/results.md``. The
       rest of the DNL is the 4-bit copy's own split. One unit misses superposition by 0.78%, 1.01% and
       1.99% at tt, ss_cold and ff_hot (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``).
   * - 13
     - The pinch bench took V_P where the code-64 current had fallen by 0.05 LSB, which counts the
       arms' output conductance as pinch-off.
     - serious
     - V_P is the EKV pinch-off level of one arm unit at its own gate and well, drain at 0 V: the
       source level where U_T g_ms/I falls to 0.74.
     - Rows ``pinch_margin`` (ff_hot) and ``pinch_margin_low_supply`` (ff, 1.62 V, 125 C), at least
       0.15 V; stretch row ``pinch_knee``.
     - Passes: V_P 0.408 V at ff_hot and 0.356 V at ff, 1.62 V, 125 C, margins 0.228 and 0.179 V
       (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``).
   * - 14
     - A PTAT VREF cannot keep NODE 150 mV below the arms' pinch-off at 125 C and above 0.15 V at
       -40 C with 3 sigma of OTA offset.
     - serious
     - ``codebias_level``: the PTAT level current through an nfet_01v8 diode over a PTAT drop on
       res_high_po, and VREF a quarter of the diode's gate level from a tap string, so the CTAT V_GS and
       the PTAT drop cancel.
     - Row ``node_window`` at every corner and at the crossings; rows ``pinch_margin`` and
       ``pinch_margin_low_supply``.
     - Passes: NODE 0.1785 to 0.1819 V at tt, ss_cold and ff_hot (``signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot -j 8``); the crossings are in
       doc/crossings.md.
   * - 15
     - A fixed cascode gate leaves the mirror drains up to 165 mV above NODE at low codes, so the
       output to M0 ratio moves by 2.1 to 3.1% over the codes and the INL without mismatch reaches 0.38
       LSB at ss_cold.
     - serious
     - ``codebias_casc``: a replica of one output branch (one of the eight mirror units under one
       cascode unit, so at 1.25 times the outputs' cascode density), whose mirror drain a 5T OTA
       holds at NODE by driving VCASC, the gate of every cascode.
     - Rows ``output_ratio`` (0.3% at tt and ss_cold), ``inl_nominal`` (0.15 LSB at tt and ss_cold),
       ``casc_loop`` and ``casc_loop_sign`` (the cascode loop at codes 1, 2, 8, 64, 127).
     - Passes: ratio spread 0.069% at tt and 0.030% at ss_cold, INL without mismatch 0.147 LSB at tt and 0.117 at ss_cold
       (``signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3``); the cascode loop's margin is at least 80.7 degrees at every corner and code, sign +1
       (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``). At ff_hot, which no row sets, the spread is 1.11% and the INL
       without mismatch 0.298 LSB.
   * - 16
     - Copies that end at NODE carry 0.2 to 0.3% less than those at DUMP, from the arms' output
       conductance.
     - moderate
     - The flat, lower VREF shrinks it; DUMP stays at ground, as the specification says; the model
       carries it as the term g, fitted from the ladder bench's sweeps with NODE at 0 V and at VREF.
     - ``benches/pinch.sp`` prints the code-64 change between NODE at 0 V and at its level (stretch
       row ``node_shift``); row ``model_agreement``.
     - Printed: -0.028 LSB at tt, -0.037 at ss_cold and -0.028 at ff_hot (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``).
       g is 0.094% at tt, 0.124% at ss_cold and 0.092% at ff_hot, and the fitted bend matches the
       ladder within 0.004 LSB. The model then agrees with the transistor sweep within 0.026 LSB at
       tt and 0.010 LSB at ss_cold (``make cards``).
   * - 17
     - One gate net for the 20 C6 switches would carry 7 to 10 pF, beyond the 5 pF that any
       sky130_fd_sc_hd buffer is rated for.
     - serious
     - One GO and one GD net for each copy, 22 nets of at most five gates, each with its own
       driver, sized by the stock flow for its load at ss, -40 C, 1.60 V: a buf_12 on a whole
       copy's net and a buf_8 on an arm's.
     - ``benches/gate_load.sp`` (stretch row ``gate_net_load``); ``flow/run.sh`` loads each gate pin
       with the measured capacitance (rows ``logic_routed`` and ``logic_slack``).
     - The net load is 1.67 to 2.48 pF at tt, ss_cold and ff_hot on the extracted ladder. The flow
       reports no routing violation, no max-capacitance or max-slew violation, and a worst slack of
       0.2685 ns (``signoff sim signoff/codebias.toml logic flow -j 2``).
   * - 18
     - The 63 to 64 step's 33% overshoot was the tail of a 3.5 LSB charge glitch, so the loop's own
       overshoot was not measured.
     - moderate
     - ``benches/step.sp`` ends the glitch where NODE last comes back within 5 mV of VREF, reads the
       overshoot after it and prints the glitch's peak, width and charge.
     - Row ``step_overshoot`` (at most 10% on all five steps); stretch row ``glitch_charge``.
     - Passes in the CI run that ``doc/results.md`` names.
   * - 19
     - The startup bench timed I_ref, but the outputs reached 90% only 150 to 215 us after the
       ramp, because NGATE slewed from VSS at the tail current.
     - moderate
     - The comparator-driven tail boost of finding 32, with the replica drain's pull-down, brings
       NGATE up within a few microseconds of the reference.
     - Row ``outputs_startup``: outputs at 90% within 20 us of the ramp's start, codes 64 and 1.
     - Passes in the CI run that ``doc/results.md`` names.
   * - 20
     - With the kit's threshold, trial units had 0.11 to 0.19 V of overdrive at ss_cold, and 0.4 V
       at 2.5 uA a copy needs W/L near 0.5, with L at most 20 um in the pfet_01v8_lvt bins.
     - minor
     - Units of 10/20 um, the bins' longest L at W/L 0.5; the cell states the overdrive reached, and
       the plan gives the IP's area as near 0.07 mm2.
     - ``benches/superposition.sp`` prints the source-end overdrive of one unit at 2.5 uA (stretch
       row ``unit_overdrive``); row ``top_headroom`` holds V_TOP.
     - Printed: 0.39 V at tt, 0.33 V at ss_cold and 0.48 V at ff_hot (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``); V_TOP at most 1.092 V at
       ss_cold (``signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot -j 8``).
   * - 21
     - At ss, 1.62 V and 125 C the ladder needs the most voltage while I_top is highest, and no row
       held the TOP mirror in saturation there.
     - serious
     - Ladder and TOP mirror checked at 125 C and 1.62 V for slow and fast process.
     - Row ``top_saturation_hot``: V_SD less V_DSAT of the TOP devices at code 127, at least 50 mV.
     - Passes: 0.383 V at ss and 0.417 V at ff, at 125 C and 1.62 V (``signoff sim signoff/codebias.toml loop step startup polarity fullscale compliance supply pinch superposition gate_load --corner tt,ss_cold,ff_hot -j 4``). The case did not
       fail in this design, whose V_TOP is 1.09 V at ss_cold rather than the plan's 1.18 V; the row
       holds it.
   * - 22
     - The match figure divided the OUT0 to OUT3 difference by sqrt(2) and read two outputs only.
     - serious
     - ``mismatch_pct`` is the undivided difference of OUT0 and OUT3 in percent of the mean; the
       other five pairs are printed too.
     - Rows ``output_match`` and ``output_match_01`` to ``output_match_23``, sigma at most 1.0%.
     - Passes at tt: sigma 0.26% for OUT0 less OUT3, 0.21 to 0.29% for the other pairs
       (30 samples).
   * - 23
     - The model read its bits against VDD/2, so with VDD at 0 and the code pins high it sank the
       full card current, and it stepped codes at once where the transistors took hundreds of
       microseconds to leave code 0.
     - serious
     - Code and supply currents multiplied by a smooth supply window (1.15 to 1.5 V, from
       ``benches/supply_ramp.sp``); the code current settles through a ddt branch with tau taken
       from a 0 to 64 step of the transistors (``benches/model_step.sp``).
     - Row ``model_settling``: the model's 0.25 LSB settling of the same step within 1 us of the
       transistors', at tt and ss_cold.
     - Passes in the CI run that ``doc/results.md`` names (row ``model_settling``). With VDD at 0
       and every code pin high the model sinks and draws nothing.
   * - 24
     - The project's rows were judged at the nominal supply only: at tt and 1.98 V the sweep read
       INL 0.1502 LSB against ``inl_nominal``'s 0.15, and the reason given for attempts 7 and 8 at
       ``mirror_drains_hv`` (missing ``inl_nominal``) held for the kept design too.
     - serious
     - Rows ``inl_nominal_hv`` and ``mirror_drains_hv`` at 1.98 V at tt and ss_cold; the three
       replica designs judged again on the fast-output generator, and the one that meets every
       row kept (``doc/attempts/mirror-drains-hv-9.md``).
     - Rows ``inl_nominal``, ``inl_nominal_hv``, ``mirror_drains`` and ``mirror_drains_hv``.
     - Passes in the CI run that ``doc/results.md`` names; ``mirror_drains_hv`` left the pending
       list.
   * - 25
     - Figures credited to one CI run disagreed between the README, the datasheet, this review and
       the ladder cell's header.
     - serious
     - ``tools/results.py`` (``make results``) writes ``doc/results.md`` and the tables of the README
       and the datasheet from one run's report.json and values.csv, after checking the run's
       committed inputs against the commit that it names; the figures quoted here and in the ladder
       cell point to it.
     - ``tests/test_results.py`` (a small report and values file in ``tests/cases/results``).
     - Passes (``python3 -m pytest tests -q``); the tables hold the CI run of commit 089a025
       (``make results``).
   * - 26
     - The yield's "at least 99.96%" read as a bound on silicon, but it bounds 10,000 draws of the
       model from a Gaussian fitted to 30 ladder samples, whose sigma may itself be 1.34 times low.
     - moderate
     - ``doc/yield.md`` and the datasheet say what the interval bounds; a third run draws with the
       covariance at its 95% upper bound (times 29 / chi2.ppf(0.025, 29)).
     - ``make yield``; ``tests/test_yield_run.py``.
     - Every draw passes at every corner, also at the upper covariance: worst DNL 0.343, 0.459 and
       0.337 LSB at tt, ss_cold and ff_hot (``make yield JOBS=3``, ``doc/yield.md``).
   * - 27
     - The drive's transistors, written from the flow's netlist, carried no junction areas, so their
       drain capacitance and leakage were missing from the glitch and the supply current.
     - moderate
     - ``cells/codebias_drive.py`` gives each finger ad, as, pd, ps, nrd and nrs from its width.
     - ``tests/test_codebias_drive.py`` (known widths, a merged device, a garbled width); the step
       bench's glitch figures.
     - Passes (``python3 -m pytest tests -q``); on the old loop the 63 to 64 glitch read 14.7 LSB
       and -0.080 pC with the areas against 15.9 LSB and -0.080 pC without them (``signoff sim
       signoff/codebias.toml step --corner tt --samples 0``).
   * - 28
     - Nanoamp variant: with every arm but the LSB's ending at VDD, a divider per output takes
       127/128 of its branch from VDD, about 78 uA at full scale for four outputs.
     - serious
     - One branch at an eighth of M0's current (one M0 unit on NGATE) and one sixteen-way split for
       all four outputs (``codebias_nasplit``); the VGN loop's tail is eight times CTAIL.
     - Row ``supply_na`` (40 uA at tt, codes 0 and 127, outputs excluded).
     - Passes: 33.5 uA at tt (``signoff run signoff/codebias_na.toml`` on commit 7d4ca2b).
   * - 29
     - Nanoamp variant: with the LSB arm on the output pin, the output's share moved 1.4 to 3.0% as
       the pin went from 0.9 to 1.35 V (nfet_01v8's output conductance).
     - serious
     - Every split drain, the dumps' too, under an nfet_01v8_lvt cascode at the units' gate, so the
       sixteen drains share one level; the cascodes' drains sit bare on the pins, with no switch.
     - Rows ``compliance_na`` (1% at ss_cold, each output stepped 0.5 to 1.35 V at code 127) and
       ``pinch_na`` (6 U_T past the units' pinch-off at codes 1 and 127, every corner).
     - Passes: 0.135% at ss_cold; 6.12 U_T at ff_hot, 6.45 at tt and ss_cold (the same run), and
       6.24 and 6.32 U_T at the crossings (``doc/crossings.md``).
   * - 30
     - Nanoamp variant: a fixed nfet R-2R fed 156 nA to 20 uA gave +0.5 to +2.8 LSB of INL, because
       its ratio follows the inversion level in the kit's models.
     - serious
     - A split between sixteen identical units at one gate, source and drain level, exact by
       symmetry at any inversion level; the core's strong-inversion ladder still sets the code.
     - Row ``split_ratio_na`` (``benches/split_na.sp``: an output unit's share of the sixteen units'
       current at codes 1, 16, 64 and 127, 0.2%, at tt, ss_cold and ff_hot); rows ``inl_na`` and
       ``function_na``.
     - Passes: 0.022 to 0.030% at the three corners; the worst INL of 30 samples is 0.55 LSB, at
       ff_hot (``signoff sim signoff/codebias_na.toml sweep_na --corner ss_cold,ff_hot --samples
       30``, and the run above for tt). The pins' own share against the branch is printed beside it (row ``pin_share_na``):
       0.14% at tt, 51% at ff_hot, where junction leakage adds to the code-1 current.
   * - 31
     - A boost or clamp that ignores code 0 stays boosted for as long as the code is 0, or lets the
       outputs carry current there: NODE sits near VSS at code 0 while VREF stays at 0.18 V.
     - serious
     - The drive decodes code 0 (ZERO, ZEROB). At code 0 a park current of about one LSB is
       steered into NODE, so the loop keeps M0 and the mirrors near their code-1 current and the
       boost comparator sees no error, and each output's current is steered from its pin to VDD.
     - Logic bench (ZERO and ZEROB at every code); the supply bench prints the boost and clamp
       currents at codes 0, 1 and 127; rows ``code0_leakage``, ``step_settle_code0`` and
       ``supply_current``.
     - Passes in the CI run that ``doc/results.md`` names. Settled, the boost and the clamp carry
       picoamps at tt and under 1 nA at ff_hot, at all three codes (``signoff sim
       signoff/codebias.toml supply --corner tt,ss_cold,ff_hot --samples 0``).
   * - 32
     - The second pole at code 1 (19 to 22 kHz) capped the code-1 loop, so no tail current or Cc
       alone could settle a step from code 0 within 10 us.
     - serious
     - Sink units of 10/4 um (a quarter of the area), the mirrors' gates behind a 55 kohm filter so
       NGATE carries M0's gate alone, Cc of one 35 um plate, Rz of 550 kohm; the park keeps code 0
       near code 1, and a comparator-driven tail boost and NODE clamp carry the large steps.
     - Rows ``loop_code1`` to ``loop_code127``, ``casc_loop``, ``step_settle_code0``,
       ``step_settle_63_64``, ``step_overshoot``, ``outputs_startup`` and the output match rows.
     - Passes in the CI run that ``doc/results.md`` names. The output pairs' sigma at code 64 rose
       from about 0.25% to about 0.5% with the smaller units, inside the 1% rows.
   * - 33
     - CI fails on a fresh machine: ``tests/test_curve_na.py`` runs ``tools/curve_na.py``, which
       imports matplotlib, and ``.ci/run`` installed only numpy, scipy and pytest.
     - serious
     - ``.ci/run`` and ``make deps`` install every package that the tests and the make targets
       import, matplotlib too.
     - ``.ci/run`` on a clean clone with an empty HOME, on a machine without matplotlib.
     - Passes in the CI run that ``doc/results.md`` names: matplotlib, scipy and pytest were removed
       from the machine's Python before that run, which installed them and passed 259 tests.
   * - 34
     - With ``codebias_core`` listed as a cell, the listed parent hid its child's layout: every
       bench simulated the ladder's schematic, while the DNL and INL rows are set on the
       extracted ladder.
     - serious
     - Leaf cells only in ``[library] cells`` of both generator configurations and in the model
       bench's ``cell`` list; the decks include ``cells/codebias_core.spice``, and the model bench
       keeps the include of every cell that signoff's netlist does not define.
     - Each run's ``cells.spice`` reads "codebias_ladder, extracted by Magic" (and the sink's in
       codebias); ``tools/results.py`` names the extracted cells in the "from" column from those
       files (``tests/test_results.py``).
     - Passes: the results tables read "schematic, ladder and sink extracted" for codebias
       (``doc/results.md``) and "schematic, ladder extracted" for codebias_na
       (``doc/results_na.md``).
   * - 35
     - Steps down that avoid code 0 were slow: full scale to code 1 took 20 to 39 us to come within
       0.25 LSB, because the boost acted only while NODE was above VREF and NGATE slewed down through
       Cc on the small tail of the falling code.
     - serious
     - A second comparator pair on the boost comparator's tail (2.4 uA in all) opens a pass device
       from NGATE to NODE once NODE is about 45 mV below VREF, behind a 0.5 pF filter; it carries
       femtoamps at balance. A mirrored tail boost was tried first and ran away.
     - Step matrix (``benches/step_matrix_a.sp`` to ``_d.sp``): every step between codes 0, 1, 16,
       112 and 127 both ways, rows ``step_matrix_settle_*`` (10 us), ``step_matrix_overshoot_*``
       (10%) and the peak-to-peak rows, at five corners.
     - Steps down now settle within 7 us at every corner. Open: the steps up to code 16 overshoot by
       10.1 to 10.9% at the cold corners, and the large steps up are near 10 us at fs_cold
       (``signoff/pending``, ``doc/attempts/step-matrix-overshoot.md``).
   * - 36
     - The outputs' start-up at code 127 reached 90% 20.0 us after the ramp at sf, 1.62 V, -40 C,
       and no row judged code 127.
     - moderate
     - The cascode-bias OTA runs on twice CTAIL, so VCASC follows the start-up; the start-up bench
       ramps at codes 1, 64 and 127 and takes the outputs' last rise through 90%.
     - Row ``outputs_startup`` at codes 1, 64 and 127 at five corners.
     - Passes: the worst is 16.7 us, at sf_cold; code 127 reaches 90% within 13.6 us at every corner
       (the CI run that ``doc/results.md`` names).
   * - 37
     - Nanoamp variant: steps from code 0 or 1 to 127 overshot by 12 to 30% of the step, and no
       bench of the variant ran a step.
     - serious
     - The VGN loop's tail no longer carries the OTA's boost (the core's CBOOST tied to VDD), since
       its eightfold tail let VGN overshoot; the output units' drains are held at a dump unit's
       drain at code 0, which removed a 74% overshoot of the step from 0 to 1.
     - ``benches/step_na.sp``: steps 127 to 0, 0 to 1, 0 to 127, 1 to 127, 127 to 1 and 63 to 64;
       rows ``step_na_settle`` (20 us), ``step_na_overshoot`` (10%), ``step_na_node_pp`` and
       ``step_na_out_pp`` at five corners.
     - Passes: settling 11.8 us and overshoot 7.0% at worst (``signoff run
       signoff/codebias_na.toml``, ``doc/results_na.md``).
   * - 38
     - Nanoamp variant: after a supply ramp at code 64 the main loop held a 2.1 MHz limit cycle,
       NODE 253 mV peak to peak at ss_cold and 280 mV at fs, 1.62 V, -40 C, once the ladder was
       simulated extracted; the start-up bench judged averages.
     - serious
     - The up boost sustained it: above Cc and Rz's corner only Rz joined NODE to NGATE, and M0, Rz
       and the nodes' capacitances rang near 1 MHz, which the boosted gm turned unstable. A second
       Miller branch of 1 pF and 50 kohm beside Cc and Rz holds the margin with the boost on from
       code 8 up.
     - Every start-up and step bench of both tops prints NODE's and OUT0's peak to peak over its
       last 20 us at a 10 ns step (rows ``*_node_pp``, 2 mV, and ``*_out_pp``, 0.1 LSB, at five
       corners); ``benches/mainloop_na.sp`` gives the variant's main loop its rows
       ``mainloop_na_code1`` to ``_code127`` and ``mainloop_na_sign``.
     - Passes: NODE under 0.02 mV peak to peak after every start-up of the variant and under 0.2 mV
       after every step, and under 0.9 mV after every start-up and step of codebias; main-loop
       margin 75.9 degrees at worst, at code 1 and ff_hot (``doc/results.md``,
       ``doc/results_na.md``).
