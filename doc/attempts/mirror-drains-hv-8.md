# mirror_drains_hv, attempt 8: diode-fed replica drain at a density ratio of 1.125

Row: `mirror_drains_hv` (ss, 1.98 V, -40 C, at least 0 mV).

Design: as attempt 7 (replica's cascode drain fed through a pfet_01v8 diode of 1/2 um), with the
output cascodes cut to nine units, so that the replica runs at 1.125 times their density and the
offset that attempt 7 added at every corner is halved. Single edits of `cells/codebias_casc.spice`
and `cells/codebias_sink.spice` in a clone of their own; not kept.

Commands: as attempt 7.

Result: the drains sit 1.42 mV above NODE here, and 2.63 / 3.45 / 2.03 mV at tt / ss_cold /
ff_hot. The INL without mismatch is 0.148 / 0.154 / 0.275 LSB at tt / ss_cold / ff_hot (0.120
here, 0.477 at ff, 1.62 V, 125 C): `inl_nominal` is missed at ss_cold (0.154 LSB against 0.15).

Why it fails: the code-dependent drop of the diode stays (attempt 7), so the INL at ss_cold, where
it has the least room, rises past the row. Holding the replica's drain at a level that no code
moves would need a reference of its own near the outputs' level, which the generator does not have.
