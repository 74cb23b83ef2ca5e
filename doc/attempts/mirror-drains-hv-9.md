# mirror_drains_hv, attempt 9: the three designs judged again on the fast-output generator (kept)

Row: `mirror_drains_hv`, the lowest mirror drain less NODE over codes 1 to 127 at 1.98 V, at least
0 mV, now at tt and ss_cold, beside `inl_nominal_hv` (INL without mismatch at 1.98 V, at most
0.15 LSB at tt and ss_cold).

Designs: the generator with the fast output loop (10/4 um mirror units, weak-inversion cascodes of
W/L 40 an output, the boosted OTA), and on it the three replica designs of attempts 6, 7 and 8:
6, the replica's cascode drain at VDD and a density ratio of 1.25; 7, that drain fed through a
1/2 um pfet diode, ratio 1.25; 8, the diode and a ratio of 1.125 (nine output cascode units). Each
ran in a copy of its own, every block from its schematic.

Command: `signoff sim signoff/codebias.toml sweep --corner tt,ss_cold --schematic --samples 0 -j 2`
(which runs both corners at their own supply and at 1.98 V), and for design 8 also `signoff sim
signoff/codebias.toml sweep loop step startup compliance --corner tt,ss_cold,ff_hot --schematic
--samples 0 -j 8`.

Results, INL without mismatch (LSB) and lowest mirror drain less NODE (mV):

| design | tt | ss_cold | tt, 1.98 V | ss_cold, 1.98 V |
|---|---|---|---|---|
| 6 | 0.140, 1.43 | 0.113, 0.58 | 0.144, 0.61 | 0.121, -0.79 |
| 7 | 0.160, 5.92 | 0.142, 5.95 | 0.161, 4.97 | 0.123, 4.04 |
| 8 | 0.144, 2.71 | 0.139, 3.43 | 0.146, 1.76 | 0.120, 1.51 |

Design 6 misses `mirror_drains_hv` at ss_cold, design 7 misses `inl_nominal` and `inl_nominal_hv`
at tt, and design 8 meets every row of the sweep at both supplies. Design 8 also met every loop,
step, start-up and compliance row at tt, ss_cold and ff_hot. It is kept.

Why 8 now holds where it missed before: its diode's drop follows the replica's current, so the
mirror drains' offset still moves with the code, but with the cascodes in weak inversion that
movement is about half of what the 4/2 um cascodes gave, and the INL at ss_cold stays at 0.139 LSB
(0.154 before). In the layout the output cascodes are eighteen 4/2 um units and the replica's two,
the same 1.125 ratio by unit count with an even number of units on each side of the array's centre,
and the diode sits in `codebias_casc`.

The 1/2 um diode of attempts 7 and 8 ran out of headroom at the crossing of slow process, 1.62 V
and -40 C with low resistors (INL 0.565 LSB, doc/design-notes.md), so the kept design has a 4/2
um diode. With it the sweep reads INL 0.137 / 0.112 LSB and drains 2.59 / 3.41 mV above NODE at tt
/ ss_cold, 0.140 / 0.117 LSB and 1.62 / 1.46 mV at 1.98 V (`signoff sim signoff/codebias.toml
sweep --corner tt,ss_cold,ff_hot --samples 0 -j 6`, ladder and sink extracted).
