# step_matrix_settle: large steps up at fs_cold

Rows: `step_matrix_settle_a` and `step_matrix_settle_d`, the worst settling of OUT0 within 0.25 LSB
over each deck's steps, at most 10 us. Both miss at fs_cold (fs, 1.62 V, -40 C) on the steps up to
codes 112 and 127 (1 to 112 in deck a, 0 to 112 in deck d), by about 0.1 to 0.2 us. Every step down
settles within 7 us at every corner, and every step at the other four corners within 10 us.

The last part of a large step up is NODE's return after the up clamp releases it: NODE stays 8 to
20 mV above VREF for several microseconds, and the cascode-bias loop, which holds the mirror drains
at NODE's level, passes that on to the outputs. These attempts ran after the down-step pass was in
the OTA (doc/attempts/step-matrix-overshoot.md has the attempts on the OTA's own boost) and with the
cascode-bias OTA on twice CTAIL, which full scale needs to start within 20 us at sf_cold.

## Attempt 1: the cascode-bias OTA on CTAIL alone

Change: `cells/codebias_casc.spice` as before the start-up work (the pair's tail is CTAIL itself,
load 4/20 um), with the down-step pass in the OTA.

Command: `signoff sim signoff/codebias.toml startup step step_matrix_a step_matrix_d --corner
ss_cold,sf_cold,fs_cold --samples 0 -j 7`.

Result: the steps settle within 9.25 us at the three cold corners (9.07 us in deck a, 9.24 us in
deck d, sf_cold), but a start-up run at fs_cold ends with NODE 13.4 mV and OUT0 1.0 LSB peak to
peak over its last 20 us (rows `startup_node_pp` and `startup_out_pp` missed), and the outputs'
start-up reaches 17.7 us at sf_cold.

## Attempt 2: no boost into the cascode-bias OTA

Change: the OTA's CBOOST mirror (`xbp3`) removed, so the cascode-bias OTA runs on twice CTAIL at all
times.

Command: `signoff sim signoff/codebias.toml startup step step_matrix_d --corner
ss_cold,sf_cold,fs_cold --samples 0 -j 4`.

Result: the steps up take 13.2 to 15.7 us (deck d, `step_settle_code0` 15.7 us at sf_cold), and the
outputs do not settle within the start-up runs at the cold corners: VCASC lags NGATE.

## Attempt 3: the cascode-bias OTA's boost halved at the source (kept)

Change: `xbp3` 2/1 um in place of 4/1 um, so the cascode-bias OTA's boosted tail is again 0.75 times
the comparator's excess, as it was on CTAIL alone, while its idle tail stays doubled.

Command: the same as attempt 2, then `signoff run signoff/codebias.toml`.

Result: deck d 10.13 us at fs_cold (10.36 us with the full boost), deck a 10.16 us at fs_cold;
`step_settle_code0` 9.94 us at fs_cold (10.14 us with the full boost), overshoot of the step bench
2.0% at worst, full scale's start-up 16.7 us at worst over the codes (sf_cold), and the
peak-to-peak rows met.

## Where it stands

The steps up to 112 and 127 at fs_cold sit within 2% of the limit whichever way the cascode-bias
loop's speed is set, because NODE's return after the up clamp sets the tail, and the clamp's
release is the same event that sets the overshoot of the steps up to code 16. A boost that scales
with the code, as the OTA's own tail does, is the likely lever for both.
