# codebias

codebias is a 7-bit programmable bias-current generator for SKY130 with four sink outputs. Analog
front ends take every tail and bias current from it, and their calibration loops use it as a current
DAC. The code is a static pin input. It runs from 1.62 to 1.98 V over -40 to 125 C.

The generator is built around a MOSFET-only R-2R current divider of pfet_01v8_lvt pseudo-resistors
(E. A. Vittoz, "Passive and Parasitic Devices in CMOS", sections "MOS transistor operated as a
pseudo-resistor" and "Example of application: R-2R D/A converter"). The divider is segmented: eight
identical 4-bit R-2R ladders of equal units share the top node, four switched whole by C6, two by C5
and one by C4, and the last a true 4-bit ladder on C3 to C0, so the three top bits are split by
symmetry. Every ladder device and every on switch shares one gate voltage (VSS) and one well (VDD),
while both of the ladder's pseudo-grounds lie past the drain-end pinch-off.

## Block diagram

```
 VDD ──┬────────────────┬──────────────────────────────────────────┐
       │                │ PB                                       │ WELL = VDD
 ┌─────┴──────┐    ┌────┴───────────────┐                          │
 │ _ref       │ PB │ _mirror, long L    ├─ ITAIL, CTAIL, ICMP ───┐ │
 │ beta mult. ├───►│ TOP = 8 x I_ref    ├─ ILEVEL (1 x I_ref) ─┐ │ │
 │ + start-up │    └────┬───────────┬───┘                      │ │ │
 └────────────┘         │ TOP       │ IPARK (1 LSB)            │ │ │
                   ┌────┴─────────┐ ┌┴──────────────────┐      │ │ │
 C0..C6 ─► _drive ─┤ _ladder,     │ │ _park: to NODE at │      │ │ │
   GO, GD,         │ 8 x 4-bit    │ │ code 0, else VSS  │      │ │ │
   ZERO, ZEROB     │ R-2R         │ └┬──────────────────┘      │ │ │
                   └────┬─────────┘  │                         │ │ │
                        │ NODE (0.18 V)                        │ │ │
      ┌─────────────────┴──┐  INN ┌──────────────────────────┐ │ │ │
      │ _ota, 5T, PMOS in, │◄─────┤ _level: nfet diode over  │◄┘ │ │
      │ boost comparator,  │ VREF │ a PTAT drop, tap string  │   │ │
      │ NODE clamp         │      │ (PTAT + CTAT, flat)      │   │ │
      └─────────┬──────────┘      └──────────────────────────┘   │ │
                │ NGATE                                          │ │
      ┌─────────┴───────────────────────┐  VCASC ┌────────────┐  │ │
      │ _sink: M0 (drain NODE), Cc + Rz ├◄───────┤ _casc: OTA │  │ │
      │ from NODE to NGATE; four        │        │ holds the  │  │ │
      │ mirrors under cascodes at VCASC,│ RDRAIN │ replica's  │  │ │
      │ the replica branch, switches    ├───────►│ drain at   │  │ │
      └───────────────┬─────────────────┘        │ NODE       │  │ │
                      └── OUT0..OUT3             └────────────┘  │ │
                          (0.5 to 1.2 V; VDD at code 0)          │ │
```

The reference sets I_ref = 2.5 uA, and the mirror feeds 8 I_ref into the ladder's top node. Bit k
of the code steers 2^k/128 of that current to NODE, and the rest goes to DUMP, so full scale is
127/128 of TOP. An OTA holds NODE at VREF by driving the gate of the sink M0, and the same gate
drives four cascoded output mirrors. A second, small loop sets the cascodes' gate so that every
mirror drain sits at NODE's level at every code. Each output sinks the code current into its pin.

The outputs start and step fast. A small comparator on the OTA's inputs boosts the OTA's tail (and
the cascode-bias OTA's) while NODE runs above VREF after a step up or at power-up, and above a
second threshold it clamps NODE, so the charge of a large step never reaches the outputs. A
second pair on the same comparator tail opens a pass device from NGATE to NODE while NODE runs
below VREF after a step down, so NGATE falls and NODE refills in one path. The
OTA's tail also follows the code current, so the loop speeds up with the code as its second pole
does. At code 0 the drive's decode (ZERO, ZEROB) steers a park current of about one LSB into NODE,
so the loop holds M0 near its code-1 current, and steers each output's current from its pin to VDD.
Leaving code 0 is then a small step. The mirrors' gates sit behind a small filter, so NGATE carries
M0's gate alone.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| C0..C6 | input | code, C6 is the MSB; static CMOS levels |
| OUT0..OUT3 | output | sink currents, 0.5 to 1.2 V compliance |

## Cells

| cell | file | contents |
|---|---|---|
| `codebias_ref` | `cells/codebias_ref.spice` | beta multiplier, 8:1 nfet pair, res_high_po, start-up |
| `codebias_mirror` | `cells/codebias_mirror.spice` | pfet_01v8 mirror of 16/8 um units; TOP, ILEVEL, two narrow tails, the boost comparator's 2.4 uA tail and the park current |
| `codebias_ladder` | `cells/codebias_ladder.spice` | eight 4-bit R-2R copies, 144 pfet_01v8_lvt units of 10/20 um; written by `cells/codebias_ladder.py`; drawn by `layout/codebias_ladder.tcl` |
| `codebias_level` | `cells/codebias_level.spice` | nfet_01v8 diode over a PTAT res_high_po drop, tap string; VREF 0.18 V, nearly flat, with a 2 pF MIM |
| `codebias_ota` | `cells/codebias_ota.spice` | five-transistor OTA, pfet_01v8_hvt input pair of 10/4 um, 55 nA tail plus one that follows the code; boost comparator with the tail boosts, the NODE clamp and the replica drain's pull-down; a second comparator pair with the down-step pass from NGATE to NODE |
| `codebias_sink` | `cells/codebias_sink.spice` | M0 and four mirrors of eight 10/4 um units each, under cascodes of eighteen 4/2 um units, with the replica branch's one mirror and two cascode units; output switch pairs, Miller Cc and Rz, mirror gate filter; drawn by `layout/codebias_sink.tcl` |
| `codebias_casc` | `cells/codebias_casc.spice` | 5T OTA on twice CTAIL driving VCASC so that the replica's mirror drain sits at NODE (replica at 1.125 times the outputs' density), 0.9 pF MIM, pfet diode feeding the replica cascode's drain |
| `codebias_park` | `cells/codebias_park.spice` | pfet steering pair: the park current into NODE at code 0, to VSS otherwise |
| `codebias_drive` | `cells/codebias_drive.spice` | sky130_fd_sc_hd cells, written by `cells/codebias_drive.py` from the routed netlist of the stock OpenROAD flow (`flow/run.sh`): a buffer on each of the 22 gate nets, sized for its load, and the code-0 decode (ZERO, ZEROB); each cell's equal parallel fingers written as one device with mult and m (162 transistors in place of 798), with junction areas from each finger's width |
| `codebias_core` | `cells/codebias_core.spice` | the core's wiring (reference, mirror, drive, ladder, level, OTA, park), shared with the nanoamp variant |
| `codebias` | `cells/codebias.spice` | top level: the core, the sink and the cascode bias, with estimated wire loads |

## Results

The table below is written by `make results` (`tools/results.py`) from one sign-off run: the
report.json and spec/values.csv that `signoff run` leaves for each configuration, read against the
commit that the run was made on. `doc/results.md` holds the same table with that commit and the
command. Each row of `signoff/codebias.toml` and `signoff/ladder.toml` gives its limit and its worst
figure at each corner where it runs: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff,
1.98 V, 125 C), and for the start-up, step, peak-to-peak and loop rows the cross corners sf_cold and
fs_cold (sf and fs, 1.62 V, -40 C, resistors and capacitors high). Every run simulates the ladder and
the sink from their extracted layouts (capacitance only) and the other blocks from their
schematics, and the column "from" names the cells that a row's runs simulated extracted, as each
run's cells.spice reads, or says that the Verilog-A model gave the figure. Mismatch rows use 30 fixed-seed samples. `make bench BENCH=NAME
CORNER=CORNER` reruns one bench at one corner.

<!-- results begin -->
| block | row | limit | unit | tt | ss_cold | ff_hot | sf_cold | fs_cold | from | status |
|---|---|---|---|---|---|---|---|---|---|---|
| codebias | `function_tt` | at most 0 |  | 0 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `function` | at most 0 |  | 0 | 0 | 0 | 0 | 0 | schematic, ladder and sink extracted | met |
| codebias | `fullscale` | 12 to 34 | uA | 19.63 | 16.98 | 23.32 | 16.69 | 16.87 | schematic, ladder and sink extracted | met |
| codebias | `fullscale_drift` | reported | % | 41.96 | 43.89 | 40.17 | 43.99 | 43.39 | schematic, ladder and sink extracted | stretch, printed |
| codebias | `dnl` | at most 0.5 | LSB | 0.2336 | 0.2123 | 0.2899 |  |  | schematic, ladder and sink extracted | met |
| codebias | `inl` | at most 1 | LSB | 0.2584 | 0.2635 | 0.3353 |  |  | schematic, ladder and sink extracted | met |
| codebias | `inl_stretch` | at most 0.5, stretch | LSB | 0.2584 | 0.2635 | 0.3353 |  |  | schematic, ladder and sink extracted | stretch, printed |
| codebias | `output_match` | at most 1 | % | 0.5057 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `compliance` | at most 1 | % |  | 0.02328 |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `startup` | at most 20 | us | 8.109 | 9.392 | 6.88 | 9.484 | 9.009 | schematic, ladder and sink extracted | met |
| codebias | `no_zero_state` | at most 20 | us | 0.314 | 0.4264 | 0.2769 | 0.3917 | 0.3767 | schematic, ladder and sink extracted | met |
| codebias | `supply_current` | at most 120 | uA | 35.05 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `loop_stability` | at least 60 | deg | 67.83 | 71.06 | 64.07 | 72.27 | 69.54 | schematic, ladder and sink extracted | met |
| codebias | `model_agreement` | at most 0.5 | LSB | 0.01608 | 0.004238 |  |  |  | model | met |
| codebias | `logic_bench` | at most 0 |  | 0 |  |  |  |  | its command, as printed | met |
| codebias | `logic_reset` | at most 0 |  | 0 |  |  |  |  | its command, as printed | met |
| codebias | `logic_routed` | at most 0 |  | 0 |  |  |  |  | its command, as printed | met |
| codebias | `logic_slack` | at least 0 | ns | 0.2769 |  |  |  |  | its command, as printed | met |
| codebias | `top_headroom` | at most 1.3 | V |  | 1.092 |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `top_saturation_hot` | at least 0.05 | V |  | 0.3827 | 0.4169 |  |  | schematic, ladder and sink extracted | met |
| codebias | `pinch_margin` | at least 0.15 | V |  |  | 0.2283 |  |  | schematic, ladder and sink extracted | met |
| codebias | `pinch_margin_low_supply` | at least 0.15 | V |  |  | 0.179 |  |  | schematic, ladder and sink extracted | met |
| codebias | `pinch_knee` | at least 0.15, stretch | V | 0.195 | 0.155 | 0.1216 |  |  | schematic, ladder and sink extracted | stretch, printed |
| codebias | `node_shift` | reported | LSB | -0.02794 | -0.03704 | -0.02777 |  |  | schematic, ladder and sink extracted | stretch, printed |
| codebias | `node_window` | 0.15 to 0.3 | V | 0.1785 | 0.181 | 0.1794 |  |  | schematic, ladder and sink extracted | met |
| codebias | `code0_leakage` | at most 0.5 | LSB | 5.526e-06 | 7.78e-06 | 0.0002014 |  |  | schematic, ladder and sink extracted | met |
| codebias | `mirror_drains` | at least 0 | mV | 2.548 | 3.343 | 1.946 |  |  | schematic, ladder and sink extracted | met |
| codebias | `mirror_drains_hv` | at least 0 | mV | 1.585 | 1.413 |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `output_ratio` | at most 0.3 | % | 0.06896 | 0.03004 |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `output_match_01` | at most 1 | % | 0.565 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `output_match_02` | at most 1 | % | 0.3957 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `output_match_12` | at most 1 | % | 0.473 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `output_match_13` | at most 1 | % | 0.4371 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `output_match_23` | at most 1 | % | 0.4777 |  |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `polarity` | at most 5 | mV | 0.5986 | 0.5619 | 0.1891 |  |  | schematic, ladder and sink extracted | met |
| codebias | `loop_code1` | at least 60 | deg | 67.83 | 71.06 | 64.07 | 72.27 | 69.54 | schematic, ladder and sink extracted | met |
| codebias | `loop_code2` | at least 60 | deg | 82.21 | 83.83 | 80.12 | 84.46 | 83.96 | schematic, ladder and sink extracted | met |
| codebias | `loop_code8` | at least 60 | deg | 100 | 99.63 | 100.3 | 99.24 | 102.4 | schematic, ladder and sink extracted | met |
| codebias | `loop_code64` | at least 60 | deg | 123.3 | 124.7 | 119.9 | 128.3 | 108.1 | schematic, ladder and sink extracted | met |
| codebias | `loop_code127` | at least 60 | deg | 101 | 91.39 | 111.5 | 98.09 | 75.05 | schematic, ladder and sink extracted | met |
| codebias | `loop_sign` | at least 1 |  | 1 | 1 | 1 | 1 | 1 | schematic, ladder and sink extracted | met |
| codebias | `casc_loop` | at least 60 | deg | 72.72 | 71.86 | 71.87 | 72.88 | 70.01 | schematic, ladder and sink extracted | met |
| codebias | `casc_loop_sign` | at least 1 |  | 1 | 1 | 1 | 1 | 1 | schematic, ladder and sink extracted | met |
| codebias | `ota_gain` | at least 40 | dB | 45.56 | 44.3 | 46.93 |  |  | schematic, sink extracted | met |
| codebias | `ota_sign` | at least 1 |  | 1 | 1 | 1 |  |  | schematic, sink extracted | met |
| codebias | `model_settling` | at most 1 | us | 0.09915 | 0.06071 |  |  |  | model | met |
| codebias | `copy_split` | at most 0.05 | % | 0.0007292 | 0.0009276 | 0.004521 |  |  | schematic, ladder extracted | met |
| codebias | `inl_nominal` | at most 0.15 | LSB | 0.1369 | 0.1117 |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `inl_nominal_hv` | at most 0.15 | LSB | 0.1399 | 0.1169 |  |  |  | schematic, ladder and sink extracted | met |
| codebias | `msb_step_sigma` | at most 0.15, stretch | LSB | 0.05165 | 0.07813 | 0.03356 |  |  | schematic, ladder and sink extracted | stretch, printed |
| codebias | `unit_superposition` | reported | % | 0.7829 | 1.005 | 1.994 |  |  | its command, as printed | stretch, printed |
| codebias | `unit_overdrive` | reported | V | 0.3923 | 0.3271 | 0.4807 |  |  | its command, as printed | stretch, printed |
| codebias | `gate_net_load` | reported | pF | 2.212 | 2.479 | 1.972 |  |  | its command, as printed | stretch, printed |
| codebias | `step_settle_code0` | at most 10 | us | 7.625 | 9.701 | 4.612 | 8.904 | 9.944 | schematic, ladder and sink extracted | met |
| codebias | `step_settle_63_64` | at most 2 | us | 0.9148 | 0.9523 | 0.94 | 1.002 | 0.9903 | schematic, ladder and sink extracted | met |
| codebias | `step_overshoot` | at most 10 | % | 2.966 | 1.957 | 4.756 | 1.932 | 1.673 | schematic, ladder and sink extracted | met |
| codebias | `outputs_startup` | at most 20 | us | 12.7 | 16.3 | 9.583 | 16.73 | 15.62 | schematic, ladder and sink extracted | met |
| codebias | `startup_node_pp` | at most 2 | mV | 0.009737 | 0.2336 | 0.02265 | 0.8424 | 0.2113 | schematic, ladder and sink extracted | met |
| codebias | `startup_out_pp` | at most 0.1 | LSB | 0.0001987 | 0.005263 | 0.0001964 | 0.009634 | 0.01936 | schematic, ladder and sink extracted | met |
| codebias | `step_node_pp` | at most 2 | mV | 0.0136 | 0.006315 | 0.04677 | 0.009543 | 0.003107 | schematic, ladder and sink extracted | met |
| codebias | `step_out_pp` | at most 0.1 | LSB | 0.0001467 | 0.0002452 | 0.0001303 | 0.0005361 | 0.0001322 | schematic, ladder and sink extracted | met |
| codebias | `glitch_charge` | reported | pC | -0.05971 | -0.04582 | -0.08678 | -0.042 | -0.04533 | schematic, ladder and sink extracted | stretch, printed |
| codebias | `step_matrix_settle_a` | at most 10 | us | 7.613 | 9.828 | 4.518 | 8.963 | 10.16 | schematic, ladder and sink extracted | missed |
| codebias | `step_matrix_overshoot_a` | at most 10 | % | 9.189 | 4.643 | 7.288 | 10.56 | 10.36 | schematic, ladder and sink extracted | missed |
| codebias | `step_matrix_node_pp_a` | at most 2 | mV | 0.007097 | 0.02776 | 0.011 | 0.05888 | 0.0183 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_out_pp_a` | at most 0.1 | LSB | 0.000139 | 0.000259 | 7.285e-05 | 0.0005077 | 0.0001325 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_settle_b` | at most 10 | us | 7.617 | 9.693 | 4.986 | 8.85 | 9.948 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_overshoot_b` | at most 10 | % | 0.7595 | 1.834 | 0.2752 | 1.696 | 1.409 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_node_pp_b` | at most 2 | mV | 0.004811 | 0.02479 | 0.0005686 | 0.04249 | 0.01221 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_out_pp_b` | at most 0.1 | LSB | 3.188e-05 | 0.0002384 | 4.335e-05 | 0.0003724 | 0.0001332 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_settle_c` | at most 10 | us | 1.938 | 2.012 | 2.147 | 2.107 | 2.038 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_overshoot_c` | at most 10 | % | 2.967 | 1.073 | 4.758 | 1.46 | 1.674 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_node_pp_c` | at most 2 | mV | 0.0253 | 0.00914 | 0.05351 | 0.01372 | 0.008816 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_out_pp_c` | at most 0.1 | LSB | 5.884e-06 | 3.025e-06 | 8.008e-06 | 7.273e-07 | 9.257e-07 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_settle_d` | at most 10 | us | 7.631 | 9.838 | 4.607 | 9.005 | 10.13 | schematic, ladder and sink extracted | missed |
| codebias | `step_matrix_overshoot_d` | at most 10 | % | 8.801 | 10.32 | 7.361 | 10.15 | 9.727 | schematic, ladder and sink extracted | missed |
| codebias | `step_matrix_node_pp_d` | at most 2 | mV | 0.02426 | 0.02791 | 0.05164 | 0.05935 | 0.01258 | schematic, ladder and sink extracted | met |
| codebias | `step_matrix_out_pp_d` | at most 0.1 | LSB | 3.963e-05 | 0.0002604 | 4.331e-05 | 0.0005119 | 0.0001305 | schematic, ladder and sink extracted | met |
| ladder | `ladder_dnl` | at most 0.35 | LSB | 0.218 | 0.2091 | 0.2753 |  |  | extracted layout | met |
| sink | `sink_match` | at most 1 | % | 0.5223 |  |  |  |  | extracted layout | met |
<!-- results end -->

An empty cell is a corner at which that row was not run. The output match rows are the sigma of
each output pair at code 64 over 30 samples at tt. The knee margin is a stretch row. The runs at the
crossing corners are in `doc/crossings.md`, the curves in `doc/plots.md` (`make plots`), and the
datasheet is `doc/datasheet.md`.

The codebias rows come from the CI run of commit 517f9b9 (`.ci/run` on a clean clone), the ladder's
and codebias_na's from `signoff run signoff/ladder.toml` and `signoff run signoff/codebias_na.toml`
on the same commit's files (both SIGNOFF PASS), and the sink's from `signoff run
signoff/sink.toml` on commit b76e719, whose sink files are the same. Every row is met except the
four step-matrix rows marked missed (steps up to code 16 overshoot by up to 10.6% at the cold
corners, and the steps up to 112 settle in up to 10.16 us at fs_cold), which `signoff/pending`
lists with three recorded attempts each, so that codebias's run ends SIGNOFF OPEN.

## Model and logic

`model/codebias.va` is the generator's Verilog-A model, compiled by OpenVAF (`make model`). The
model bench (`tools/model_bench.py`, a command bench of `signoff/codebias.toml`) takes I_fs, the
code-0 current, the supply current and the output conductance from the whole generator at codes 0
and 127, the bit errors e_0 to e_6 from the ladder with its output node at 0 V, and the NODE-side
term g from the same ladder at VREF. It then sweeps the transistors and the model through all 128
codes and prints the worst difference. It also steps the whole generator from code 0 to 64
(`benches/model_step.sp`), reads OUT0's settling within 0.25 LSB, and gives the model the time
constant tau = t_settle / ln(64 / 0.25), so that a first-order step of 64 LSB settles in the same
time. The model's own step (`benches/model_step_card.sp`) must settle within 1 us of the
transistors' (row `model_settling`). Below its supply window (1.15 to 1.5 V, from
`benches/supply_ramp.sp`) the model sinks no current and draws no supply current. The row
`copy_split` holds the copies' bits (C4 to C6) within 0.05% of their weight without mismatch, and
the planted fault `ladder_unit_narrow` (one unit of a C5 copy drawn 9 um wide) must make it fail.

`rtl/codebias_drive.sv` is the switch drive. It also decodes code 0: ZERO is asserted at code 0
only and ZEROB at every other code, for the circuits that park the output-node loop and open the
output switches at code 0. `tb/codebias_drive_tb.sv` applies every code, checks each of the 22 gate
nets against a table of the switch function and a model of the ladder's switches, checks ZERO and
ZEROB against the decode, and counts unknown outputs once the inputs are driven. The planted fault `drive_go_gd_exchanged`
(GO2 and GD2 exchanged) must make it fail. `flow/run.sh` takes the drive through the stock OpenROAD
flow on sky130hd (slow ss, -40 C, 1.60 V and fast ff, -40 C, 1.95 V, 5% derate), with each gate pin
loaded by its switches' capacitance from the gate_load bench and ZERO and ZEROB by an estimated
0.10 pF each.

| figure | limit | value | run |
|---|---|---|---|
| model against transistors, worst (LSB) | 0.5 at tt and ss_cold | 0.023 at tt, 0.033 at ss_cold, 0.10 at ff_hot | `make cards` on commit ed1d9f8, which made the shipped cards |
| 0 to 64 step, settling within 0.25 LSB (us), transistors and model | 1.0 apart at tt and ss_cold | 5.29 at tt, 7.91 at ss_cold, 5.27 at ff_hot on the transistors, the model's own step within 0.09 us of each (tau 0.95, 1.43 and 0.95 us) | `make cards` on commit ed1d9f8, which made the shipped cards |
| copies' split error, no mismatch (%) | 0.05 | 0.0007 at tt, 0.0009 at ss_cold, 0.0045 at ff_hot | `signoff sim signoff/codebias.toml supply loop step polarity pinch gate_load weights ota --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet` |
| model's linearity yield, 10,000 draws a corner | reported | every draw passes at every corner, also with the covariance at its 95% upper bound (worst DNL 0.459 LSB, ss_cold); this bounds the model's draws from a Gaussian fitted to 30 ladder samples, not silicon | `make yield JOBS=3` (`doc/yield.md`) |
| logic bench failures, unknown outputs | 0, 0 | 0 of 4,704 checks, 0 | `signoff sim signoff/codebias.toml logic flow -j 2` |
| flow: routing violations, worst slack (ns) | 0, at least 0 | 0, 0.2769 (hold, fast corner; setup 0.311) | `signoff sim signoff/codebias.toml logic flow -j 2` |

## Layout

The ladder is drawn by `layout/codebias_ladder.tcl` (`make layout` writes
`build/layout/codebias_ladder.gds`) from the kit's pfet_01v8_lvt generator. Each 4-bit copy takes
one column of 18 units, placed in the same order in every column. The columns run dummy, 4, 6a, 5a,
6b, 6c, 5b, 6d, lo, dummy, so the four C6 copies and the two C5 copies have their centroids at the
array's centre and the C4 copy and the 4-bit copy sit symmetric about it. A dummy row closes the
top and bottom (56 dummies in all, every terminal at WELL). One n-well holds everything, tied by an
n-tap ring and a tap strip between rows. Each copy's own nets run on metal2 tracks inside its
column, TOP, NODE, DUMP and VG cross the array on metal3 straps, and the gate nets leave at the top
edge on metal2.

![ladder layout](doc/ladder_layout.png)

| figure | value | run |
|---|---|---|
| size | 217.7 x 243.3 um (0.053 mm2) | `signoff run signoff/ladder.toml` |
| Magic and KLayout DRC, netgen LVS | no DRC error; netgen: circuits match uniquely | `signoff run signoff/ladder.toml` |
| ladder alone, worst DNL of 30 samples (LSB), extracted | row `ladder_dnl` of the results table (limit 0.35) | `signoff run signoff/ladder.toml` |

The ladder bench (`benches/ladder.sp`) feeds the extracted ladder from the real reference, mirror
and drive, holds NODE at VREF with an ideal buffer and reads NODE's current over the 128 codes.

The sink is drawn by `layout/codebias_sink.tcl` (`build/layout/codebias_sink.gds`) from the kit's
nfet_01v8, res_high_po_0p35 and cap_mim_m3_1 generators. M0, the four output mirrors and the
replica's mirror unit form one row of 41 equal 10/4 um units with a dummy at each end. The
replica's unit is at the centre, and the eight units of M0 and of each output lie in four pairs
symmetric about it, so every group's centroid is the array's centre. The pairs are also chosen so
that the groups' sums of squared distances from the centre agree within 0.4%, which cancels a
bowed gradient as well. The 74 cascode units of 4/2 um form a second row in the same way
(eighteen units an output in nine pairs, the replica's two units either side of a centre dummy),
and the eight 4/1 um switches sit beside it. A p-tap ring and a tap strip between the rows tie the substrate. Drains and sources
run on metal2 tracks below each row and gates on tracks above it, and metal3 links at the left edge
join each mirror drain to its cascode's source. Rz and the filter lie above the ring as bars
across it, and the Cc plate is on the right. The ports are labelled on metal2 at the ring's edge
(OUT0 to OUT3 and VDD on the right, the others on the left), and VSS on the tap strip. The unit sizes
and the counts of Cc plates, Rz bars and filter bars are set at the top of the script.

![sink layout](doc/sink_layout.png)

| figure | value | run |
|---|---|---|
| size | 327.5 x 54.6 um (0.018 mm2) | `make picture`; area 17,875 um2 in the CI run of 089a025 |
| Magic and KLayout DRC, netgen LVS | no DRC error; netgen: circuits match uniquely | `signoff run signoff/sink.toml` |
| sink alone, sigma of OUT0 less OUT3 at code 64, 30 samples (%), extracted | 0.52 at tt (limit 1.0) | CI run of 089a025 (`doc/results.md`) |
| the same for each of the six pairs (%) | 0.47 to 0.64 at tt, on the first drawing (10 cascode units of 4/2 um an output) | `signoff sim signoff/sink.toml sink_match --corner tt --samples 30` |

The sink bench (`benches/sink_match.sp`) feeds NODE with 10 uA from a bench source, half of full
scale at tt. An ideal amplifier on NGATE holds NODE at 0.18 V, and a second one sets VCASC so that
RDRAIN sits at NODE (VCASC settles near 0.83 V). ZERO is at VSS, ZEROB and VDD at the supply, and
the outputs are held at 0.85 V. The bench prints the difference of every output pair in percent of
the four outputs' mean, and the row judges OUT0 less OUT3, as the generator's output_match row
does. A sample runs in about 0.65 s, and the whole `signoff run signoff/sink.toml` takes 22 s.
Its planted fault `sink_unit_missing` wires one of OUT0's mirror units as a dummy, which LVS must
catch.

`doc/ladder_layout.png` and `doc/sink_layout.png` are made by `make picture` (`tools/layout_png.py`).
In `signoff/codebias.toml` the ladder and the sink have their layout keys, so every bench of the
generator simulates both extracted (capacitance only), while the other blocks are still schematics.

## Nanoamp variant

`codebias_na` is the same generator for nanoamp bias currents: each output sinks code/127 of about
150 nA, an LSB near 1.2 nA. Its pins are those of codebias. The strong-inversion core
(`codebias_core`: reference, mirror, drive, ladder, level, OTA and park) still sets the code. One
more M0 unit on NGATE, the branch, carries an eighth of M0's current, and sixteen identical
nfet_01v8 units with a common gate VGN split it. A small loop drives VGN so that the units' common
source SN sits at NODE, so the branch sees M0's drain voltage at every code, and every unit's drain
sits under an nfet_01v8_lvt cascode at the same gate, so all sixteen drains share one level. Four
cascodes drive OUT0 to OUT3 and twelve feed VDD. Equal devices at one gate, source and drain level
split a current equally at any inversion level, so the split's ratio does not follow the code, as a
plain R-2R's would in the kit's models.

```
 C0..C6 ─► codebias_core ──────── NODE (0.18 V), NGATE, ZERO, ZEROB, CTAIL
           (as in codebias)         │
      ┌─────────────────────────────┴──────────┐  SN  ┌──────────────────┐
      │ _nasplit: M0 (drain NODE), Cc + Rz     ├─────►│ _navgn: 5T OTA,  │
      │ branch: one M0 unit, drain SN          │      │ tail 8 x CTAIL;  │
      │ 16 units 6/10 um at VGN, sources SN    │◄─────┤ holds SN at NODE │
      │ 16 lvt cascodes 40/1 um at VGN:        │ VGN  └──────────────────┘
      │ 4 to the pins (off at code 0), 12 to   │
      │ VDD                                    │
      └───────────────────┬────────────────────┘
                          └── OUT0..OUT3 (0.5 to 1.35 V), code x I_branch / 2048
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| C0..C6 | input | code, C6 is the MSB; static CMOS levels |
| OUT0..OUT3 | output | sink currents, 0.5 to 1.35 V compliance; no current at code 0 |

| cell | file | contents |
|---|---|---|
| `codebias_core` | `cells/codebias_core.spice` | the core's wiring, shared with codebias |
| `codebias_nasplit` | `cells/codebias_nasplit.spice` | M0, Cc and Rz as in the sink with a second Miller branch (1 pF, 50 kohm), the branch (one 10/4 um unit), sixteen 6/10 um units, sixteen 40/1 um nfet_01v8_lvt cascodes, the output cascodes' gate switch for code 0 and the switches that hold the output units' drains there |
| `codebias_navgn` | `cells/codebias_navgn.spice` | 5T OTA (pfet_01v8 pair of 10/4 um, well at VDD) on eight times CTAIL through a local mirror, driving VGN |
| `codebias_na` | `cells/codebias_na.spice` | top level with estimated wire loads |

The table below is written by `make results` (`tools/results.py --marker na`) from the
report.json of `signoff run signoff/codebias_na.toml` in the same CI run as the table above;
`doc/results_na.md` holds it with the commit and the command. The variant's configuration defines
the same three corners, and its mismatch rows use 30 fixed-seed samples. Everything but the
ladder, which is extracted, is simulated from its schematic.

<!-- results na begin -->
| block | row | limit | unit | tt | ss_cold | ff_hot | sf_cold | fs_cold | from | status |
|---|---|---|---|---|---|---|---|---|---|---|
| codebias_na | `function_na` | at most 0 |  | 0 | 0 | 0 |  |  | schematic, ladder extracted | met |
| codebias_na | `dnl_na` | at most 0.5 | LSB | 0.2394 | 0.219 | 0.2901 |  |  | schematic, ladder extracted | met |
| codebias_na | `inl_na` | at most 1 | LSB | 0.4146 | 0.4549 | 0.5237 |  |  | schematic, ladder extracted | met |
| codebias_na | `code0_na` | at most 0.5 | LSB | 0.0007376 | 0.0009976 | 0.2405 |  |  | schematic, ladder extracted | met |
| codebias_na | `split_ratio_na` | at most 0.2 | % | 0.02495 | 0.02221 | 0.03043 |  |  | schematic, ladder extracted | met |
| codebias_na | `pin_share_na` | reported | % | 0.1653 | 0.2242 | 51.09 |  |  | schematic, ladder extracted | stretch, printed |
| codebias_na | `match_na` | at most 2 | % | 1.394 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `match_na_01` | at most 2 | % | 1.665 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `match_na_02` | at most 2 | % | 1.507 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `match_na_12` | at most 2 | % | 1.855 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `match_na_13` | at most 2 | % | 1.873 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `match_na_23` | at most 2 | % | 1.671 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `fullscale_na` | 100 to 250 | nA | 153.1 | 132.4 | 181.8 |  |  | schematic, ladder extracted | met |
| codebias_na | `fullscale_drift_na` | reported | % | 42.43 | 44.48 | 40.52 | 44.53 | 44.01 | schematic, ladder extracted | stretch, printed |
| codebias_na | `supply_na` | at most 40 | uA | 34.71 |  |  |  |  | schematic, ladder extracted | met |
| codebias_na | `loop_na` | at least 60 | deg | 75.45 | 74.72 | 75.54 | 75.86 | 74.08 | schematic, ladder extracted | met |
| codebias_na | `loop_na_sign` | at least 1 |  | 1 | 1 | 1 | 1 | 1 | schematic, ladder extracted | met |
| codebias_na | `mainloop_na_code1` | at least 60 | deg | 78.53 | 80.39 | 75.85 | 80.93 | 79.71 | schematic, ladder extracted | met |
| codebias_na | `mainloop_na_code2` | at least 60 | deg | 85.83 | 86.8 | 84.28 | 86.97 | 87.19 | schematic, ladder extracted | met |
| codebias_na | `mainloop_na_code8` | at least 60 | deg | 93.91 | 94.09 | 93.25 | 93.8 | 95.8 | schematic, ladder extracted | met |
| codebias_na | `mainloop_na_code64` | at least 60 | deg | 109.1 | 110.9 | 105.8 | 110.4 | 111.1 | schematic, ladder extracted | met |
| codebias_na | `mainloop_na_code127` | at least 60 | deg | 106.1 | 107.7 | 102.5 | 108.6 | 104.5 | schematic, ladder extracted | met |
| codebias_na | `mainloop_na_sign` | at least 1 |  | 1 | 1 | 1 | 1 | 1 | schematic, ladder extracted | met |
| codebias_na | `vgn_hold_na` | at most 2 | mV | 0.4706 | 0.5336 | 0.4217 |  |  | schematic, ladder extracted | met |
| codebias_na | `startup_na` | at most 50 | us | 27.88 | 32.1 | 18.88 | 35.19 | 31.45 | schematic, ladder extracted | met |
| codebias_na | `startup_na_vgn_zero` | at most 50 | us | 6.548 | 8.329 | 5.1 | 8.43 | 7.373 | schematic, ladder extracted | met |
| codebias_na | `startup_na_node_pp` | at most 2 | mV | 0.0004 | 0.0062 | 0.0002 | 0.0123 | 0.0017 | schematic, ladder extracted | met |
| codebias_na | `startup_na_out_pp` | at most 0.1 | LSB | 8.552e-07 | 3.616e-05 | 3.757e-07 | 9.958e-05 | 1.194e-05 | schematic, ladder extracted | met |
| codebias_na | `compliance_na` | at most 1 | % |  | 0.1348 |  |  |  | schematic, ladder extracted | met |
| codebias_na | `pinch_na` | at least 6 | U_T | 6.435 | 6.445 | 6.122 |  |  | schematic, ladder extracted | met |
| codebias_na | `step_na_settle` | at most 20 | us | 9.517 | 11.18 | 8.109 | 10.96 | 11.77 | schematic, ladder extracted | met |
| codebias_na | `step_na_overshoot` | at most 10 | % | 4.086 | 7.016 | 0.7713 | 3.469 | 6.441 | schematic, ladder extracted | met |
| codebias_na | `step_na_node_pp` | at most 2 | mV | 0.1273 | 0.1009 | 0.0554 | 0.1646 | 0.0556 | schematic, ladder extracted | met |
| codebias_na | `step_na_out_pp` | at most 0.1 | LSB | 0.000916 | 0.001643 | 0.0004446 | 0.003105 | 0.002145 | schematic, ladder extracted | met |
<!-- results na end -->

The split-ratio row reads the units' own currents (`benches/split_na.sp`). The pins' currents
against the branch's are printed beside it: at 125 C the junction leakage of SN and of each
output's path adds about half again to the code-1 current, which the code-0, DNL and INL rows
judge. The split's drain margin is counted from the EKV pinch-off of a copy of one unit at VGN
(`tools/pinch_na.py`, the source level where U_T g_ms/I is 0.74). The runs at two crossing corners
are in `doc/crossings.md`.

The variant's NGATE carries M0 and the branch with no filtered mirror gates behind it, so a second
Miller branch (1 pF in series with 50 kohm) beside Cc and Rz keeps the main loop's margin while the
OTA's up boost is on. Without it the loop held a 2.1 MHz limit cycle after a supply ramp at code 64
at the cold corners. The VGN loop's tail takes no share of the boost (the core's CBOOST is tied to
VDD), and at code 0 the output units' drains are joined to dump units' drains, so that leaving
code 0 does not overshoot. The main loop has its own loop bench (`benches/mainloop_na.sp`, broken
at the OTA's INP like `benches/loop.sp`), and `benches/step_na.sp` runs the steps 127 to 0, 0 to
1, 0 to 127, 1 to 127, 127 to 1 and 63 to 64. Both, and the start-up bench, run at all five
corners.

![codebias_na output against code](doc/plot_na_output.png)

The curve is OUT0 against code at tt, ss_cold and ff_hot, drawn by `tools/curve_na.py` from the
sweep_na runs that `make plot_na` makes (run on commit e9aef8d).

## Use

You need the `signoff` tool, ngspice 45, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`.
`signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off,
and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the set-up and the work:

    make sweep      # whole generator, all 128 codes at tt, prints bad_codes, DNL and INL
    make test       # pytest, then signoff run on each configuration in signoff/

Both install the Python packages (numpy, scipy, pytest, matplotlib) if they are missing, and both draw the
ladder and the sink first (`make layout`), because every bench simulates them extracted. `make sweep
CORNER=ff_hot` sweeps another corner. Like `signoff sim`, `make sweep` exits non-zero when a row that
the sweep prints is missed at that corner. Rows set at fewer corners (`inl_nominal`, `output_ratio`)
are judged at every corner that you give, so at ff_hot they read as missed.
A sweep takes about 20 s at tt on an idle core and about 30 s at ss_cold (see the bench
times below).

`make` builds the layout, the model (`build/model/codebias.osdi`) and the switch drive through
the flow, and stops if `cells/codebias_drive.spice` is not what the flow makes now (`make flow
drive` rewrites it). The longer records are make targets whose results are committed. `make plots`
made the committed curves on a fresh clone of commit 089a025 (their titles and `doc/plots.md`
written again from the same runs with `python3 tools/plots.py --runs`), `make yield JOBS=3` made
`doc/yield.md` at commit 6da7611 (the ladder's samples, which the fast loop does not touch), and
`make cards` made the model cards at commit ed1d9f8, before the replica diode was widened:

| target | what it does | result |
|---|---|---|
| `make cards` | the model bench at tt, ss_cold and ff_hot, about 1.5 minutes | `model/codebias_*.mod` |
| `make yield` | the ladder's 30 mismatch samples at each corner, then the model over 10,000 draws a corner, three times, about 3.5 minutes with `JOBS=3` (the cores) | `doc/yield.md` |
| `make results COMMIT=HASH` | the results tables from the run's report.json files (`REPORT`, by default those of codebias, the ladder and the sink that `make test` leaves in `build/signoff`, and `REPORT_NA`, codebias_na's), checked against the commit's files | `doc/results.md`, `doc/results_na.md`, the tables in README.md and `doc/datasheet.md` |
| `make plots` | the sweep, fullscale, compliance and startup benches at the three corners, about 8 minutes beside `make yield` | `doc/plot_*.png`, `doc/plots.md` |
| `make picture` | the ladder's and the sink's layout pictures | `doc/ladder_layout.png`, `doc/sink_layout.png` |

The datasheet is `doc/datasheet.md`.

## Bench times

`.ci/run` on a clean clone of commit 517f9b9 with an empty HOME, on a machine without matplotlib,
scipy or pytest (8 cores), ran pytest, the layout, the model and the flow, then `signoff run
signoff/codebias.toml`, whose rows took 1,206 s of wall time and its four planted faults 426 s, in
28 min from the start. That run stopped there, since one planted fault (`ota_boost_unconnected`)
was not caught: its row, `step_settle_code0`, failed at four corners with the fault applied but gave
no value at sf_cold (`signoff/pending`). The tables give each run's wall time from the times at which its
deck (or command) and its log were written (`python3 tools/bench_times.py build/signoff/NAME`),
with up to eight runs at a time. With the cross corners, the step matrix and the 10 ns steps of
the start-up and step benches, a whole CI run takes about 40 minutes, over the 30-minute aim
(`signoff/pending`).

The code sweeps step the code in a transient (`benches/code_steps.inc`), because in signoff's
HSPICE-compatible mode a .dc sweep solves every point from the initial guesses: a generator sweep
took 180 to 690 s that way, and the CI run 1.5 hours (doc/design-notes.md, "Sweeps slower with the
fast loop").

codebias (CI run of 517f9b9):

| bench | tt (s) | ss_cold (s) | ff_hot (s) | sf_cold (s) | fs_cold (s) | runs |
|---|---|---|---|---|---|---|
| compliance |  | 110 |  |  |  | 1 |
| flow | 54 |  |  |  |  | 1 |
| fullscale | 44 to 50 | 48 to 55 | 47 to 55 | 53 to 54 | 42 to 43 | 12 |
| gate_load | 0 | 0 | 0 |  |  | 3 |
| logic | 0 |  |  |  |  | 1 |
| loop | 14 | 22 | 15 | 19 | 22 | 5 |
| match, one mismatch sample | 2 (mean) |  |  |  |  | 30 |
| model | 50 | 48 |  |  |  | 2 |
| ota | 147 | 102 | 115 |  |  | 3 |
| pinch | 126 | 99 | 73 to 79 |  |  | 4 |
| polarity | 43 | 47 | 39 |  |  | 3 |
| startup | 91 | 91 | 92 | 92 | 91 | 5 |
| step | 136 | 137 | 146 | 147 | 131 | 5 |
| step_matrix_a | 153 | 141 | 147 | 135 | 141 | 5 |
| step_matrix_b | 161 | 145 | 144 | 145 | 141 | 5 |
| step_matrix_c | 135 | 147 | 141 | 152 | 131 | 5 |
| step_matrix_d | 146 | 136 | 153 | 137 | 145 | 5 |
| superposition | 0 | 0 | 0 |  |  | 3 |
| supply | 17 |  |  |  |  | 1 |
| sweep | 28 to 32 | 30 to 35 | 33 | 30 | 33 | 7 |
| sweep, one mismatch sample | 31 (mean) | 31 (mean) | 32 (mean) |  |  | 90 |
| weights | 9 | 9 | 10 |  |  | 3 |

codebias_na (`signoff run signoff/codebias_na.toml` on the files of 517f9b9, four runs at a time beside
another signoff run, so each time reads high):

| bench | tt (s) | ss_cold (s) | ff_hot (s) | sf_cold (s) | fs_cold (s) | runs |
|---|---|---|---|---|---|---|
| compliance_na |  | 9 |  |  |  | 1 |
| fullscale_na | 26 to 27 | 31 | 29 to 30 | 33 | 29 | 8 |
| hold_na | 3 | 3 | 3 |  |  | 3 |
| loop_na | 12 | 15 | 11 | 14 | 17 | 5 |
| mainloop_na | 8 | 11 | 8 | 10 | 12 | 5 |
| match_na, one mismatch sample | 2 (mean) |  |  |  |  | 30 |
| pinch_na | 7 | 6 | 6 |  |  | 3 |
| split_na | 3 | 3 | 3 |  |  | 3 |
| startup_na | 124 | 123 | 124 | 124 | 103 | 5 |
| step_na | 95 | 98 | 94 | 97 | 97 | 5 |
| supply_na | 9 |  |  |  |  | 1 |
| sweep_na | 23 | 21 | 23 |  |  | 3 |
| sweep_na, one mismatch sample | 26 (mean) | 23 (mean) | 24 (mean) |  |  | 90 |

ladder and sink (the CI run of 9314ac0; neither block has changed since):

| bench | tt (s) | ss_cold (s) | ff_hot (s) | runs |
|---|---|---|---|---|
| ladder, one mismatch sample | 8 (mean) | 8 (mean) | 10 (mean) | 90 |
| sink_match, one mismatch sample | 1 (mean) |  |  | 30 |

## Scripts

| script | use |
|---|---|
| `tools/linearity.py` | DNL, INL (endpoint), bad codes and the loop's levels from the sweep; fails on a failed operating point |
| `tools/phase_margin.py` | phase margin and DC loop gain from the loop bench's AC data |
| `tools/pinch.py` | pinch-off level and split slope from the pinch bench's sweeps |
| `tools/ladder_split.py` | DNL, INL and the 63 to 64 step of the ladder bench's NODE current |
| `tools/layout_png.py` | a layout picture at the cell's own aspect, from the GDS that `make layout` writes |
| `tools/plots.py` | the datasheet's curves and `doc/plots.md`, from the sweep, fullscale, compliance and startup benches at the three corners (`make plots`) |
| `tools/weights.py` | bit weight errors, the NODE-side term g and the copies' split from the ladder bench's two sweeps |
| `tools/model_bench.py` | the model bench: block simulations, the transistor sweep and the model's sweep, err_lsb |
| `tools/yield_run.py` | the model's linearity yield over draws from the ladder's mismatch samples (`make yield`) |
| `tools/supply_ramp.py` | supply levels at which the outputs come up, from the supply_ramp bench |
| `tools/results.py` | the results tables of `doc/results.md`, README.md and the datasheet from one run's report.json (`make results`) |
| `tools/pinch_na.py` | the nanoamp split's drain margin past its units' pinch-off, in U_T, from the pinch_na bench |
| `tools/vgn_margin.py` | the VGN loop's phase margin at each code, its worst and the DC return's sign, from the loop_na bench |
| `tools/curve_na.py` | the nanoamp variant's output against code at the three corners (`make plot_na`) |
| `tools/bench_times.py` | each bench's wall time at each corner in a signoff run folder, for the bench-time tables below |
| `tools/flow_report.py` | routing violations and worst slack from the flow's reports |
| `tb/run.sh` | the logic bench in Icarus: every code against the switch function, and the reset test |
| `flow/run.sh` | the switch drive through the stock OpenROAD flow on sky130hd |
| `cells/codebias_drive.py` | the drive cell from the flow's routed netlist |

## Documents

| file | contents |
|---|---|
| `doc/datasheet.md` | the user's datasheet: pins, operating conditions, electrical table, curves, model and drive |
| `doc/results.md` | every row's worst figure at each corner in one sign-off run, made by `make results` |
| `doc/results_na.md` | the same for the nanoamp variant, from the same run |
| `doc/crossings.md` | the benches at corners beyond the three, run once |
| `doc/yield.md` | the model's linearity yield, made by `make yield` |
| `doc/design_review.rst` | faults found in the plan, their fixes and the tests that cover them |
| `doc/design-notes.md` | failures met during design, with cause and fix |
| `doc/plots.md`, `doc/plot_*.png` | the datasheet's curves and the figures read off them, made by `make plots` |
| `doc/attempts/` | recorded attempts at rows that are not met |
