# Crossings

Before the corners count as closed, each block's shortest bench was run once, outside CI, at four
crossing corners beyond the specification's three. They are defined in `doc/crossings/crossings.toml`,
which includes `signoff/codebias.toml`, so every bench and row is the project's own:

| corner | process | supply | temperature | res_high_po, MIM | what it crosses |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high | slow and cold at the high supply |
| ff_hot_lv | ff | 1.62 V | 125 C | low | fast and hot at the low supply |
| ss_rc_low | ss | 1.62 V | -40 C | low | slow transistors against low passives |
| ff_rc_high | ff | 1.98 V | 125 C | high | fast transistors against high passives |

Slow and cold at 1.62 V with high passives is ss_cold itself, so it runs in CI.

Command, run with the ladder and the sink extracted and the other blocks from their schematics, no
mismatch, on commit 9bb66d2 (the fast output loop, with the replica cascode's drain fed through a
1/2 um pfet diode), beside a CI run on the same 8 cores:

    signoff sim doc/crossings/crossings.toml sweep fullscale startup loop pinch compliance ota step \
        --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --samples 0 -j 4 --out build/crossings

The sweep at ss_rc_low missed, and the diode was widened to 4/2 um (commit 089a025, see below). The
sweep was then run again at the two slow crossings, where the diode's drop matters:

    signoff sim doc/crossings/crossings.toml sweep --corner ss_rc_low,ss_cold_hv --samples 0 -j 2

The benches cover every block: the sweep (ladder, drive, level, OTA, sink, cascode bias, park),
fullscale (reference, mirror), startup (reference, start-up, boost), loop (both loops), pinch (ladder
units against NODE's level), compliance (sink outputs), ota (the OTA's gain over its input range) and
step (boost, clamp, park and output switches). Rows given fewer corners in `signoff/codebias.toml`
ran at all four here, because `--corner` replaces each row's corners. The sweep's figures at the two
slow crossings are from the second run; the rest from the first.

## Figures

| figure | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bad codes | 0 | 0 | 0 | 0 | 0 |
| DNL, no mismatch (LSB) | | 0.152 | 0.251 | 0.138 | 0.258 |
| INL, no mismatch (LSB) | 0.15 at tt and ss_cold | 0.117 | 0.358 | 0.111 | 0.222 |
| NODE level (V) | 0.15 to 0.30 | 0.184 | 0.176 to 0.177 | 0.184 to 0.185 | 0.174 to 0.175 |
| V_TOP (V) | 1.30 | 1.148 | 0.971 | 1.130 | 0.956 |
| code 0 output (LSB) | 0.5 | 0.00001 | 0.0002 | 0.00001 | 0.0003 |
| mirror drain less NODE (mV) | 0 | 1.46 | 4.13 | 3.52 | 2.04 |
| output to M0 ratio spread (%) | 0.3 at tt and ss_cold | 0.040 | 1.15 | 0.048 | 1.50 |
| full scale at 27 C (uA) | 12 to 34 | 17.8 | 22.3 | 23.0 | 17.3 |
| full scale at the corner's temperature (uA) | | 14.7 | 27.9 | 18.9 | 21.5 |
| compliance shift, 0.5 to 1.2 V (%) | 1.0 | 0.049 | 0.096 | 0.017 | 0.134 |
| reference start-up after the ramp (us) | 20 | 7.9 | 8.1 | 9.4 | 6.9 |
| exit from the zero-current state (us) | 20 | 0.23 | 0.41 | 0.42 | 0.27 |
| outputs at 90%, codes 64 and 1 (us) | 20 | 13.0, 4.9 | 11.9, 11.5 | 13.3, 5.9 | 12.1, 10.4 |
| code-0 steps, worst settling (us) | 10 | 7.3 | 5.9 | 3.6 | 6.9 |
| 63 to 64 settling (us) | 2 | 0.99 | 1.03 | 0.75 | 1.26 |
| overshoot, worst of five steps (%) | 10 | 3.9 | 4.2 | 2.8 | 3.1 |
| worst phase margin, main loop (deg) | 60 | 72.1 | 62.9 | 65.3 | 69.9 |
| worst phase margin, cascode loop (deg) | 60 | 81.5 | 81.6 | 81.0 | 82.0 |
| pinch-off V_P (V) | | 0.710 | 0.356 | 0.659 | 0.408 |
| pinch-off margin (V) | 0.15 | 0.526 | 0.179 | 0.474 | 0.233 |
| knee margin (V), stretch | 0.15 | 0.151 | 0.091 | 0.181 | 0.118 |
| TOP mirror V_SD less V_DSAT at 125 C, 1.62 V (V) | 0.05 | 0.383 | 0.417 | 0.290 | 0.510 |
| OTA gain, inputs at 0 to 0.3 V (dB) | 40 | 44.4 | 45.2 | 44.5 | 44.9 |

## What the crossings showed

- Every block works at all four corners: no bad code, both loops stable with sign +1, the
  reference and the outputs start, every code step settles within its budget, NODE stays in its
  window, the pinch-off margin holds, and the OTA keeps 44 dB over its input range.
- With the 1/2 um replica diode, ss_rc_low read INL 0.565 LSB and an output ratio spread of 0.59%:
  the diode dropped about 1.2 V at the replica's 2.4 uA, the replica cascode went into triode above
  code 96, and the mirror drains rose to 37 mV above NODE at code 127. The 4/2 um diode now in
  `codebias_casc` drops about 0.9 V there, and the sweep reads 0.111 LSB and 0.048%; at ss_cold_hv
  the drains still sit 1.46 mV above NODE, and `mirror_drains_hv` holds that corner in CI.
- `output_ratio` (0.3%, set at tt and ss_cold) reads 1.15% at ff_hot_lv and 1.50% at ff_rc_high,
  as about 1.1% at ff_hot, where the row is not set either. The spread comes from code 1 and its
  cause is junction leakage, not the cascode bias that the row checks: an operating point at ff_hot,
  code 1, on the earlier design read 214.2 nA in M0 and 216.9 nA at OUT0, the difference being the
  mirror's and the cascode's junctions (a deck made from that of `signoff sim signoff/codebias.toml
  sweep --corner ff_hot --samples 0`, not kept). The datasheet gives it.
- The INL without mismatch is 0.358 LSB at ff_hot_lv and 0.222 at ff_rc_high. Row `inl_nominal`
  is set at tt and ss_cold only, so these gate nothing.
- The knee margin, a stretch row, is under 0.15 V at ff_hot_lv and ff_rc_high, as at ff_hot.

## The nanoamp variant

codebias_na's benches were run once, outside CI, at the two crossings that the variant's table
names: fast process at 1.62 V and 125 C, and slow process at 1.98 V and -40 C. They are defined in
`doc/crossings/crossings_na.toml`, which includes `signoff/codebias_na.toml`. Command, on commit
7d4ca2b, with the ladder extracted and the other blocks from their schematics, no mismatch:

    signoff sim doc/crossings/crossings_na.toml sweep_na split_na pinch_na compliance_na \
        startup_na loop_na hold_na fullscale_na --corner ss_cold_hv,ff_hot_lv --samples 0 -j 8 \
        --out build/crossings_na

| figure | limit | ss_cold_hv | ff_hot_lv |
|---|---|---|---|
| bad codes | 0 | 0 | 0 |
| DNL, no mismatch (LSB) | 0.5 | 0.152 | 0.259 |
| INL, no mismatch (LSB) | 1.0 | 0.115 | 0.418 |
| code-0 output (LSB) | 0.5 | 0.0009 | 0.263 |
| full scale at the corner's temperature (nA) | | 114.6 | 217.9 |
| full scale at 27 C (nA) | 100 to 250 | 138.5 | 174.0 |
| split-share spread, codes 1 to 127 (%) | 0.2 | 0.031 | 0.021 |
| pins' share against the branch, spread (%), printed | | 0.17 | 52.1 |
| full-scale change, an output at 0.5 to 1.35 V (%) | 1 (set at ss_cold) | 0.134 | 0.103 |
| split drains past the units' pinch-off (U_T) | 6 | 6.32 | 6.24 |
| outputs at 90% after the ramp, code 64 / code 1 (us) | 50 | 19.2 / 29.6 | 10.1 / 20.3 |
| outputs at 90% from VGN at VSS (us) | 50 | 7.8 | 5.3 |
| worst phase margin of the VGN loop (deg) | 60 | 74.4 | 75.7 |
| largest SN less NODE (mV) | 2 | 0.52 | 0.44 |

Every row holds at both crossings. At ff_hot_lv the pins carry the junction leakage of SN and of
their own paths, which at code 1 adds about half to the split's share (code-1 share of the branch
0.1006 against 0.0625), and which sets the DNL, the INL and the code-0 output there, as at ff_hot.
