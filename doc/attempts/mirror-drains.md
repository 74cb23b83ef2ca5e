# mirror drains at NODE's level

Row: `mirror_drains` (sweep.drain_margin_mv, the lowest of the four mirror drains less NODE over
every code, at least 0 mV at every corner). Each attempt was read with
`signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3` on the
schematic, in a clone of the project of its own. Figures are tt / ss_cold / ff_hot. The last two
columns are the rows that the change could break: `inl_nominal` (at most 0.15 LSB, tt and ss_cold)
and `output_ratio` (spread at most 0.3%, tt).

| attempt | output cascodes | replica cascode | drain margin (mV) | INL nominal (LSB) | ratio spread (%) |
|---|---|---|---|---|---|
| 1 | 40/1 um | 5/1 um | -5.0 / -3.2 / -6.9 | 0.094 / - / - | 0.011 / - / - |
| 2 | 40/2 um | 5/2 um | -2.0 / -0.02 / -4.6 | 0.117 / 0.107 / 0.159 | 0.0055 / - / 1.28 |
| 3a | 40/2 um | 4/2 um | +6.4 / +7.0 / +6.0 | 0.160 / 0.118 / 0.350 | 0.10 / - / 1.06 |
| 3b | 40/2 um | 4.5/2 um | +2.0 / +3.4 / +0.4 | 0.139 / 0.113 / 0.227 | - |
| 3c | 40/2 um | 4.4/2 um | +2.9 / +4.1 / +1.5 | 0.143 / 0.114 / 0.252 | - |
| 4a | 80/4 um | 10/4 um | -3.9 / -3.3 / -4.5 | 0.110 / 0.107 / 0.175 | - |
| 4b | 80/4 um | 9/4 um | -0.33 / -0.32 / +0.006 | 0.130 / 0.111 / 0.202 | - |
| 5a | 8 units of 5/2 um | one 5/2 um unit | -6.3 / -5.7 / -6.9 | 0.106 / 0.106 / 0.206 | - |
| 5b | as 5a, mirrors 8 units of 20/8 um | as 5a | -6.0 / -5.3 / -6.8 | 0.106 / 0.106 / 0.205 | - |
| 6 | mirrors 8 units of 20/8 um, cascodes 10 units of 4/2 um | one 4/2 um unit | +1.34 / +0.71 / +2.65 | 0.147 / 0.117 / 0.298 | 0.069 / 0.030 / 1.11 |

A dash is a figure that was not read in that attempt. Attempt 1 is in the history before commit
9454157 and was read on the ladder of that time, before it was segmented, with
`signoff sim signoff/codebias.toml sweep --corner tt --samples 0` for its INL and ratio; attempt 2
is that commit, read on the segmented ladder; attempts 3 to 5 were runs of single edits to
`cells/codebias_sink.spice` and `cells/codebias_casc.spice` that were not kept.

## Attempt 1 and 2: the cascodes' length
The cascode-bias loop holds the replica's mirror drain at NODE. What is left between the outputs'
drains and NODE is the cascode OTA's finite gain (43 dB, 0.6 to 1.7 mV) and the cascodes'
drain-induced shift, since the replica's cascode drain is at VDD and the outputs' near 0.85 V.
L 2 um halves the shift but leaves tt and ff_hot below 0.

## Attempt 3: replica cascode at a higher current density, by width
A narrower replica cascode runs at a higher density than the outputs', so at the same VCASC its
source, the replica's mirror drain, sits lower than theirs by n UT ln(density ratio). At W = 4 um
(a ratio of 1.25) the margin is 6 to 7 mV, but the mirror drains then sit above NODE by that much,
and the 20/8 um mirrors at a V_DS of 0.18 V have an Early voltage of 3 to 5 V, so the outputs gain
against M0 with the code's level and the INL at tt rises over 0.15 LSB. At W = 4.4 and 4.5 um the
margin and INL are both met, but the ratio then rests on the kit's narrow-width terms between
4.4 and 40 um, which differ from corner to corner, and the margin at ff_hot is only 0.4 to 1.5 mV.

## Attempt 4: cascodes at L 4 um
At L 4 um the shift is smaller again, but the cascodes leave strong inversion less, so the OTA's
error stays and tt is still below 0 (-3.9 mV at equal density). A 9/4 um replica (ratio 1.11) puts
every corner within 0.33 mV of 0 but not above it at tt and ss_cold.

## Attempt 5: every cascode and mirror built of one unit
With the outputs' cascodes as eight copies of the replica's 5/2 um unit, the replica at the outputs'
density holds the drains 5.3 to 6.9 mV below NODE: the kit's width terms at 5 and 40 um had been
hiding about 4 mV of the shift. Building the mirrors of the replica's 20/8 um unit as well moves
the figures by 0.1 to 0.4 mV.

## Attempt 6: unit counts set the density ratio (kept)
The mirrors are eight 20/8 um units each against the replica's one, and the cascodes ten 4/2 um
units against the replica's one, so the replica's cascode runs at 10/8 of the outputs' density by
count alone. The mirror drains now sit 1.34, 0.71 and 2.65 mV above NODE at tt, ss_cold and ff_hot,
so `mirror_drains` is met; `inl_nominal` is met at tt (0.147 LSB, 3 mLSB of margin) and ss_cold
(0.117), and `output_ratio` at tt (0.069%). The INL cost of the offset is about 0.03 LSB a mV at
tt, which bounds the ratio from above; the ratio must be at least about 1.23 for the margin at
ff_hot to stay at or above 0.

## At the crossing ss, 1.98 V, -40 C (ss_cold_hv)
With attempt 6 the drains sit 0.91 mV below NODE at ss_cold_hv (doc/crossings.md). The case is
kept as row `mirror_drains_hv` (ss_cold at 1.98 V), which CI runs and prints as missed, and which
stands in `signoff/pending`. Its three attempt records are `doc/attempts/mirror-drains-hv-6.md`
(the kept design), `mirror-drains-hv-7.md` and `mirror-drains-hv-8.md` (the replica's drain taken
down through a diode). Attempts 7 and 8 were run with the pfet_01v8_hvt OTA pair; attempt
6's crossing figures are those of doc/crossings.md, run before the OTA pair changed, and the CI run
of commit a82e544 reads the same -0.91 mV.

| attempt | replica cascode drain | output cascodes | drain margin (mV), tt / ss_cold / ff_hot / ss_cold_hv / ff_hot_lv | INL nominal (LSB), same corners |
|---|---|---|---|---|
| 6 (kept) | VDD | 10 units (ratio 1.25) | 1.34 / 0.71 / 2.65 / -0.91 / 4.46 | 0.147 / 0.117 / 0.298 / 0.123 / 0.307 |
| 7 | VDD through a pfet_01v8 diode of 1/2 um | 10 units (ratio 1.25) | 5.92 / 6.04 / 6.36 / 4.02 / 8.39 | 0.163 / 0.156 / 0.364 / 0.124 / 0.531 |
| 8 | as 7 | 9 units (ratio 1.125) | 2.63 / 3.45 / 2.03 / 1.42 / 4.06 | 0.148 / 0.154 / 0.275 / 0.120 / 0.477 |
