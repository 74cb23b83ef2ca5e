# mirror_drains_hv, attempt 7: replica cascode drain taken down through a pfet diode

Row: `mirror_drains_hv` (ss, 1.98 V, -40 C, at least 0 mV).

Design: as attempt 6, with the replica's cascode drain fed from VDD through a diode-connected
pfet_01v8 of 1/2 um, which takes the drain to about 1 V, near the outputs' level. A single edit of
`cells/codebias_casc.spice` in a clone of its own; not kept.

Commands: `signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3`
and `signoff sim doc/crossings/crossings.toml sweep --corner ss_cold_hv,ff_hot_lv --samples 0 -j 2`.

Result: the drains sit 4.02 mV above NODE here, and 5.92 / 6.04 / 6.36 mV at tt / ss_cold /
ff_hot, so both drain rows are met. But the INL without mismatch is 0.163 / 0.156 / 0.364 LSB at
tt / ss_cold / ff_hot (0.124 here, 0.531 at ff, 1.62 V, 125 C), and `inl_nominal` (0.15 LSB at
tt and ss_cold) is missed at both of its corners.

Why it fails: the diode's drop follows the replica's current, 20 nA at code 1 to 3.6 uA at code
127, so the replica's cascode drain, and with it its drain-induced shift, moves with the code
while the outputs' does not. The mirror drains' offset then grows with the code, and the 20/8 um
mirrors' low Early voltage at a V_DS of 0.18 V turns that into INL.
