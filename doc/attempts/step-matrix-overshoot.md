# step_matrix_overshoot: steps up to code 16

Rows: `step_matrix_overshoot_a` and `step_matrix_overshoot_d`, the worst overshoot of OUT0 over each
deck's steps, read after the switches' charge glitch, at most 10% of the step. Both miss on the
steps up to code 16 (1 to 16 in deck a, 0 to 16 in deck d) at the cold corners. Every other step of
the matrix stays under 5%.

The overshoot comes from the up-slew boost. At code 16 the up clamp pulls NODE back under VREF
within about 0.1 us, the ladder's excess then lifts NODE past the boost's threshold again, and each
of these bursts raises NGATE by a step that the mirrors' gate filter averages into OUT0. The old
OTA, without the down-step pass, read 10.4 to 10.5% on the same steps at ss_cold and fs_cold (plain
ngspice copies of the decks with 40 us a step).

## Design as committed

Command: `signoff sim signoff/codebias.toml step_matrix_a --corner C --samples 0` and the same for
`step_matrix_d`, at every corner.

Result: overshoot_pct 10.60% (a, sf_cold), 10.63% (a, fs_cold), 10.55% (d, ss_cold) and 10.07%
(d, sf_cold). At tt and ff_hot the worst is 9.45% and 8.03%. Every step settles within 9.24 us.

## Attempt 1: boost ratio 2 in place of 3

Change: `xdk` in `cells/codebias_ota.spice` at w=2 (in place of 3), so the boost adds twice the
excess to the OTA's tail and half of that to the cascode-bias OTA's.

Command: `signoff sim signoff/codebias.toml step_matrix_a --corner sf_cold --samples 0`, the same
at fs_cold, and `step_matrix_d` at ss_cold.

Result: overshoot 8.51% at sf_cold, but settling 10.02 us there (the 1 to 127 and 1 to 112 steps),
10.73% at fs_cold and 10.31% (d) at ss_cold.

## Attempt 2: up clamp ratio 20 in place of 40

Change: `xcl` at w=20 (in place of 40), so the clamp sinks up to about 12 uA and pulls NODE back
more gently.

Command: as in attempt 1.

Result: overshoot 10.84% at sf_cold, 10.36% at fs_cold and 10.82% (d) at ss_cold, with settling
8.89, 5.91 and 5.40 us.

## Attempt 3: 0.5 pF on the boost comparator's output

Change: a 16 x 16 um MIM capacitor from cz to VSS, to smooth the boost's bursts.

Command: as in attempt 1.

Result: overshoot 13.55% at sf_cold and 11.44% at fs_cold, with settling 11.82 and 12.89 us, and
4.48% (d) at ss_cold with settling 12.50 us.

## Where it stands

Each change that cut the overshoot at one corner slowed the steps up to 112 and 127 past 10 us or
left another cold corner over 10%. The peak is set by how the up clamp and the boost share the
end of the step, not by the boost's size alone, so a fix is likely to take a boost that scales with
the code (as the OTA's tail does) rather than a fixed multiple of the comparator's excess.
