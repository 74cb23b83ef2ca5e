# function at ss_cold and ff_hot

Rows: `function` (sweep.bad_codes at 0, every corner), `dnl` and `inl` (30 samples a corner).
After attempt 1, function was met at tt and ss_cold and missed at ff_hot by one code (the 63 to 64
step), and the worst DNL of 30 samples was 0.68 LSB at ss_cold and 0.79 at ff_hot, in
`signoff run signoff/codebias.toml` on the schematic. The MSB weight was off by the kit model's own
split error, which the tt trim of the switches could not follow across process and temperature.
After attempt 2 all three rows are met at tt, ss_cold and ff_hot on the schematic.

## Attempt 1: unit shape at equal area
Command: `python3 tools/ladder_trim.py --width W --length L` (the script was removed in attempt 2;
it stands in the history up to commit 9454157). It trims the switches of a ladder
alone (ideal TOP feed of 20.6, 15.5 and 27 uA, arms drained at 0.225 V) at tt and reads the trimmed
ladder at each corner. DNL at code 64, in LSB:

| unit W/L (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 48/9.6 (the design) | 0.000 | -0.403 | +0.655 |
| 34/13.6 | 0.000 | -0.495 | +0.651 |
| 68/6.8 | 0.000 | -0.346 | +0.735 |
| 100/4.6 | 0.000 | -0.117 | +0.694 |
| 30/19 | 0.000 | -0.625 | +0.738 |

Result: no shape of about 460 um2 brings ff_hot under 0.5 LSB, because the error grows by 0.4 to 1%
a stage at ff_hot. A well tied to TOP instead of VDD was tried in a plain ngspice deck of the same
ladder (not kept): it lowered the untrimmed tt error at code 64 from 1.67 to 1.07 LSB but put the
pinch-off below NODE at ff_hot, so it was dropped.

## Attempt 2: segmented ladder of equal units
The width fit is gone. TOP feeds eight identical 4-bit R-2R copies of equal units: four switch on
C6, two on C5 and one on C4, and the last is a true 4-bit ladder on C3 to C0, so the three top
bits are split by symmetry and the kit model's superposition error (0.78% a unit at tt, 1.01% at
ss_cold, 1.99% at ff_hot, `signoff sim signoff/codebias.toml superposition --corner
tt,ss_cold,ff_hot`) acts only inside the 4-bit copy. The unit is 10/20 um: W/L 0.5 gives about the
specification's 0.4 V of source-end overdrive at a copy's 2.5 uA (0.39 V at tt, 0.33 V at ss_cold,
0.48 V at ff_hot, same run), and L 20 um is the longest in the pfet_01v8_lvt bins, so the mismatch
is the least at that W/L. The trial sizes of the plan (24/9.6, 15.2/15.2 and 16/6.4 um) had 0.11 to
0.19 V of overdrive at ss_cold. The sizing runs of 10/20 um and other shapes, made on the first-cut
level and cascode bias, were lost with their run folders; the figures below are from the whole
generator as it now stands.

Command: `signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot -j 8` (schematic,
30 fixed-seed samples a corner, 75 min 46 s on 8 cores).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bad codes, no mismatch | 0 | 0 | 0 |
| DNL, no mismatch (LSB) | 0.185 | 0.144 | 0.252 |
| INL, no mismatch (LSB) | 0.117 | 0.107 | 0.159 |
| worst DNL, 30 samples (LSB) | 0.247 | 0.235 | 0.292 |
| worst INL, 30 samples (LSB) | 0.246 | 0.280 | 0.259 |
| sigma of the 63 to 64 step (LSB) | 0.051 | 0.079 | 0.033 |
| highest V_TOP (V) | 1.049 | 1.092 | 1.020 |

Result: function, dnl and inl are met at every corner on the schematic. The DNL left without
mismatch is the 4-bit copy's own split at its C3 step (codes 8 + 16k: 0.185 LSB at code 120 at tt,
0.252 at code 88 at ff_hot), which grows with the model's error at ff_hot.
