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

Command, run with the ladder extracted and the other blocks from their schematics, no mismatch
(14 minutes with four runs at a time, beside other runs on the same 8 cores):

    signoff sim doc/crossings/crossings.toml sweep fullscale startup loop pinch compliance ota \
        --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --samples 0 -j 4 --out build/crossings

The benches cover every block: the sweep (ladder, drive, level, OTA, sink, cascode bias), fullscale
(reference, mirror), startup (reference, start-up), loop (both loops), pinch (ladder units against
NODE's level), compliance (sink outputs) and ota (the OTA's gain over its input range). Rows given fewer corners in `signoff/codebias.toml` ran
at all four here, because `--corner` replaces each row's corners. The figures below are from the
run on the sinks and replica built of equal units (doc/attempts/mirror-drains.md, attempt 6), the
flow's drive and the OTA's pfet_01v8_hvt input pair.

## Figures

| figure | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bad codes | 0 | 0 | 0 | 0 | 0 |
| DNL, no mismatch (LSB) | | 0.152 | 0.246 | 0.138 | 0.260 |
| INL, no mismatch (LSB) | 0.15 at tt and ss_cold | 0.123 | 0.307 | 0.114 | 0.250 |
| NODE level (V) | 0.15 to 0.30 | 0.184 to 0.185 | 0.176 to 0.178 | 0.184 to 0.185 | 0.174 to 0.176 |
| V_TOP (V) | 1.30 | 1.148 | 0.971 | 1.130 | 0.956 |
| code 0 output (LSB) | 0.5 | 0.0007 | 0.0081 | 0.0005 | 0.0104 |
| mirror drain less NODE (mV) | 0 | -0.91 | 4.46 | 0.77 | 2.62 |
| output to M0 ratio spread (%) | 0.3 at tt | 0.038 | 1.15 | 0.038 | 1.49 |
| full scale at 27 C (uA) | 12 to 34 | 17.8 | 22.3 | 22.9 | 17.3 |
| full scale at the corner's temperature (uA) | | 14.7 | 27.9 | 18.8 | 21.5 |
| compliance shift, 0.5 to 1.2 V (%) | 1.0 | 0.048 | 0.148 | 0.048 | 0.121 |
| start-up after the ramp (us) | 20 | 7.9 | 8.1 | 9.4 | 6.8 |
| exit from the zero-current state (us) | 20 | 0.22 | 0.39 | 0.41 | 0.26 |
| outputs at 90% (us) | | 176 | 150 | 188 | 153 |
| worst phase margin, main loop (deg) | 60 | 72.7 | 67.2 | 69.4 | 70.4 |
| worst phase margin, cascode loop (deg) | 60 | 82.1 | 80.6 | 80.6 | 82.2 |
| pinch-off V_P (V) | | 0.710 | 0.356 | 0.659 | 0.408 |
| pinch-off margin (V) | 0.15 | 0.525 | 0.179 | 0.474 | 0.232 |
| knee margin (V), stretch | 0.15 | 0.150 | 0.090 | 0.181 | 0.117 |
| TOP mirror V_SD less V_DSAT at 125 C, 1.62 V (V) | 0.05 | 0.383 | 0.417 | 0.290 | 0.510 |
| OTA gain, inputs at 0 to 0.3 V (dB) | 40 | 43.8 | 43.0 | 43.9 | 43.2 |

## What the crossings showed

- Every block works at all four corners: no bad code, both loops stable with sign +1, the
  reference starts, NODE stays in its window, the pinch-off margin holds, and the OTA keeps 43 dB
  over its input range.
- `mirror_drains` is missed at ss_cold_hv, where the drains sit 0.91 mV below NODE. At 1.98 V the
  replica's cascode drain, at VDD, is 1.13 V above the outputs' and its drain-induced shift grows,
  while at -40 C the 1.25 density ratio gives only about 6 mV. A higher ratio would cost INL at tt,
  where `inl_nominal` has 3 mLSB left, and a replica drain taken down by a diode misses
  `inl_nominal` (attempts 7 and 8 in doc/attempts/mirror-drains.md). The case is kept as row
  `mirror_drains_hv` of `signoff/codebias.toml` (ss_cold at 1.98 V, the same corner), which CI runs
  and prints as missed; it stands in `signoff/pending` with its best figure and three attempts.
- `output_ratio` (0.3%, set at tt and ss_cold) reads 1.15% at ff_hot_lv and 1.49% at ff_rc_high,
  as 1.11% at ff_hot, where the row is not set either; it holds at the two slow crossings (0.038%).
  The spread comes from code 1, whose ratio is 1.013 to 1.017 there, while codes 16 to 127 stay
  within 0.15 to 0.44% of 1, and its cause is junction leakage, not the cascode bias that the row
  checks. An operating point at ff_hot, code 1, reads 214.2 nA in M0 and 216.9 nA at OUT0 (a deck
  made from that of `signoff sim signoff/codebias.toml sweep --corner ff_hot --samples 0`, ladder
  extracted and the other blocks from their schematics, not kept): the mirror's drain junction leaks 1.68 nA and the cascode's source
  junction 0.44 nA at the mirror drain, and the cascode's drain junction 0.46 nA at OUT0. M0's own
  drain junction leaks 1.68 nA too, but that comes from NODE and so out of the ladder's current, not
  out of M0's drain current that the ratio divides by. Against the ladder's current the output sits
  0.45% high at code 1. The same leakage is the 0.008 LSB that each output sinks at code 0 at
  ff_hot (row `code0_leakage`, at most 0.5 LSB), and the datasheet gives it.
- The INL without mismatch is 0.307 LSB at ff_hot_lv and 0.250 at ff_rc_high. Row `inl_nominal`
  is set at tt and ss_cold only, so these gate nothing. The drains sit 2.6 to 4.5 mV above NODE
  there, and the 20/8 um mirrors' low Early voltage turns that into a gain that grows with the code.
- `pinch_knee`, a stretch row, is missed at ff_hot_lv (0.090 V) and ff_rc_high (0.117 V), as at
  ff_hot (0.121 V). The EKV margin, which is the binding row, holds at 0.179 V and more.
