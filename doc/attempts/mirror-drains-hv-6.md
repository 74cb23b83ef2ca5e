# mirror_drains_hv, attempt 6: replica cascode at 1.25 times the outputs' density (kept)

Row: `mirror_drains_hv`, the lowest mirror drain less NODE over codes 1 to 127 at ss, 1.98 V,
-40 C (ss_cold with vdd = 1.98), at least 0 mV.

Design: the design of attempt 6 in doc/attempts/mirror-drains.md. The output cascodes are ten
4/2 um units and the replica's cascode one, so at an eighth of the output current the replica
runs at 1.25 times the outputs' density by unit count alone. The replica's cascode drain is at VDD.

Command: `signoff sim signoff/codebias.toml sweep --corner ss_cold --samples 0` (the row's own
corner and supply), and the CI run of commit a82e544.

Result: -0.91 mV (-0.90953 mV). The other rows hold: drain margin 1.34 / 0.71 / 2.65 mV and INL
without mismatch 0.147 / 0.117 / 0.298 LSB at tt / ss_cold / ff_hot, and 0.123 LSB here.

Why it misses: at 1.98 V the replica's cascode drain, at VDD, sits 1.13 V above the outputs'
drains (0.85 V), and its drain-induced shift outgrows the n U_T ln 1.25 that the density ratio
gives, about 6 mV at -40 C. A higher ratio moves every corner up, but the offset costs about
0.03 LSB of INL a mV at tt, where `inl_nominal` has 3 mLSB left (0.147 LSB against 0.15).
