# codebias datasheet

codebias is a 7-bit programmable bias-current generator for SKY130 with four sink outputs. You set
the code on seven static pins, and each output sinks code/127 of the full-scale current, about
19.6 uA at 1.8 V and 27 C. Use it for the tail and bias currents of an analog front end, or as the
current DAC of a calibration loop.

The current is divided by a MOSFET-only R-2R ladder of pfet_01v8_lvt pseudo-resistors (E. A.
Vittoz, "Passive and Parasitic Devices in CMOS", sections "MOS transistor operated as a
pseudo-resistor" and "Example of application: R-2R D/A converter"). A beta-multiplier reference
feeds 20 uA into the ladder's top node. Eight identical 4-bit ladders share that node. Four switch
on C6, two on C5 and one on C4, and the last one is a true 4-bit ladder on C3 to C0. The three top
bits are therefore split by symmetry alone, while the low bits carry the small error of the 4-bit
section. An OTA holds the ladder's output node at a nearly flat 0.18 V by driving the gate of an nfet
sink, and that gate drives the four cascoded output mirrors. A second loop sets the cascodes' gate
so that every mirror drain sits at the output node's level at every code.

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| C0 to C6 | digital input | code, C6 is the MSB; static CMOS levels at VDD and VSS |
| OUT0 to OUT3 | analog output | sink currents into the pin, 0.5 to 1.2 V |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply VDD | 1.62 | 1.98 | V |
| junction temperature | -40 | 125 | C |
| output voltage, each OUT pin | 0.5 | 1.2 | V |
| code input levels | VSS | VDD | |

The code is a static input. Hold it steady while the outputs are in use, and allow the settling
times given below after every change.

## Transfer function

Each output sinks

    I_OUT = I_fs / 127 x (C0 + 2 C1 + 4 C2 + ... + 64 C6)

up to the small errors in the table below. Full scale is 127/128 of the ladder's top current, since
the last 1/128 flows through the termination of the 4-bit section to ground. The four outputs carry
the same current, within the output match.

Full scale follows the reference, I_ref = n U_T ln K / R, a voltage proportional to absolute
temperature across a res_high_po resistor. It rises by about 42% from -40 to 125 C, and the
process and supply corners move it by -13% to +19% at 27 C. No trim is provided. If your
circuit needs an absolute current, calibrate it with the code.

## Electrical characteristics

The table gives every row of the specification and of the project's own sign-off configuration with
its limit and its worst figure at each corner where it runs. It is written by `make results` from
one sign-off run, whose commit and command `doc/results.md` names, so that every figure in it comes
from that run. All runs simulate the ladder from its extracted layout (capacitance only) and every
other block from its schematic, and the column "from" says which of them, or the Verilog-A model,
gave the figure.

| corner | process | VDD | temperature |
|---|---|---|---|
| tt | typical | 1.8 V | 27 C |
| ss_cold | slow, resistors and capacitors high | 1.62 V | -40 C |
| ff_hot | fast, resistors and capacitors low | 1.98 V | 125 C |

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

The output shift at ss_cold is the figure that the specification limits to 1% (row `compliance`).
Full scale at 27 C must lie within 12 to 34 uA, and the supply current at tt within 120 uA.

The curves and the figures in the text below come from these runs:

| run | command |
|---|---|
| A | `make plots` on a fresh clone of commit 089a025 (`signoff sim signoff/codebias.toml sweep fullscale compliance startup --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/plots`) |
| B | `signoff sim signoff/codebias.toml supply --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit 089a025 |
| C | `make cards` (`signoff sim signoff/codebias.toml model --corner tt,ss_cold,ff_hot -j 2`) on commit ed1d9f8, before the replica diode was widened from 1/2 to 4/2 um |
| D | `make yield JOBS=3` (`doc/yield.md`) |
| F | `signoff sim signoff/codebias.toml logic flow -j 2` |


## Curves

The curves come from run A.

![DNL and INL against code](plot_dnl_inl.png)

The DNL peaks where the 4-bit section's C3 arm switches (codes 8, 24, 40 and so on), from the
kit's pseudo-resistor error in that section. The top bits' steps at 16, 32 and 64 are clean, since
identical copies split them.

![Full scale against temperature](plot_fullscale_temp.png)

![Output current against output voltage](plot_compliance.png)

![Output start-up after the supply ramp](plot_startup.png)

## Dynamic behaviour

The output-node loop is a two-stage Miller loop: the OTA, then the sink M0 with Cc and Rz from NODE
to NGATE. Its crossing sits near 30 kHz at code 1 and rises with the code, because the OTA's tail
carries a share of the code current as well as its fixed 55 nA. A step between two neighbouring
codes settles within about a microsecond, after a glitch from the switches' gate charge (row
`glitch_charge` gives its charge at the 63 to 64 step).

Large steps up are carried by a comparator on the OTA's inputs. Once NODE runs n U_T ln 4 above
VREF it adds up to a few microamps to the OTA's tail and to the cascode-bias OTA's, and at n U_T ln
12 it clamps NODE, so the charge that a large step would leave on NODE does not pass through M0 to
the outputs. In steady state both are off: the supply bench reads picoamps in them at tt and under
1 nA at ff_hot, at codes 0, 1 and 127 (run B).

Large steps down are carried by a second pair on the same comparator. Once NODE runs about 45 mV
below VREF it opens a pass device from NGATE to NODE, so NGATE falls and NODE refills from the same
charge, and a step from full scale to code 1 settles within about 5 us. The pass gate sits behind a
0.5 pF filter, so it ignores the short dip of the up clamp's release. At balance it carries
femtoamps at tt and picoamps at ff_hot.

At code 0 the outputs are steered from their pins to VDD, and a park current of about one LSB
flows into NODE, so the loop keeps M0 and the mirrors near their code-1 current. A step to code 0
therefore takes the outputs off within nanoseconds, and a step from code 0 starts at the code-1
level. The rows `step_settle_code0` (127 to 0, 0 to 1, 0 to 127 and 1 to 0, at most 10 us),
`step_settle_63_64` (at most 2 us), `step_overshoot` (at most 10%, read after the glitch) and
`outputs_startup` (90% within 20 us of the start of a 10 us supply ramp, codes 1, 64 and 127) hold
these behaviours in the table above. The step-matrix rows (`step_matrix_settle_*` and
`step_matrix_overshoot_*`) run every step between codes 0, 1, 16, 112 and 127 in both directions,
and the rows `*_node_pp` and `*_out_pp` hold NODE and OUT0 quiet over the last 20 us of every
start-up and step run, read at a 10 ns step. These rows also run at sf and fs, 1.62 V, -40 C. The
steps up to code 16 overshoot by 10 to 11% at the cold corners, against 10%, and stay listed in
`signoff/pending`.

The sinks are built of 10/4 um units, a quarter of the area that the loop's second pole allowed
before the boost and park, so the output pairs' sigma at code 64 is about 0.5% (rows
`output_match_01` to `output_match_23`, limit 1%) where 20/8 um units gave about 0.25%.

## Verilog-A model

`model/codebias.va` is a behavioural model for system simulation. Each output sinks

    I_OUT = I_leak + (I_fs - I_leak) x S / S_127 x B x (1 + lambda (V_OUT - v_out))

where S is the sum of b_k 2^k (1 + e_k) over the set bits, S_127 the same sum for code 127, and
b_k is 1 when pin k is above VDD/2. The bend B = (1 - g S_127/128) / (1 - g S/128) carries the
arms that end at the output node, which conduct (1 - g) times as much as those at ground. An output
below 0.5 V is outside the model's range: a 50 mV knee only keeps a grounded output from sinking
current. VDD draws idd_0 at code 0, rising in step with S to idd_fs at code 127.

The output current follows a code change with a first-order lag, tau dI/dt = I_target - I. Both
the target and the supply current are multiplied by the supply window W = x^2 (3 - 2x), where
x = (VDD - v_supply_off) / (v_supply_on - v_supply_off) is held between 0 and 1. Below 1.15 V the
model therefore sinks and draws nothing, whatever the code pins read, and above 1.5 V the window
is 1. The window comes from a 0.1 V/ms supply ramp of the transistors at code 64
(`benches/supply_ramp.sp` at 1.62 V): at ss_cold, the corner of least headroom, the outputs reach
1% of their current at 1.14 V and 98% at 1.52 V. At tt they start at 1.01 V and at ff_hot at
0.82 V, which the window does not follow.

tau is set so that the model settles a step from code 0 to 64 within 0.25 LSB in the same time as
the transistors, tau = t_settle / ln(64 / 0.25). The transistors reach that step through the
boost and clamp rather than along one exponential, so only the settling time is matched, not the
shape. Set tau = 0 on a card where only the DC currents matter.

Compile it with `make model` (OpenVAF, into `build/model/codebias.osdi`), and load it in ngspice:

    .include model/codebias_tt.mod
    n1 VDD VSS C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_card
    .control
    pre_osdi build/model/codebias.osdi
    .endc

`model/codebias_tt.mod`, `codebias_ss_cold.mod` and `codebias_ff_hot.mod` are the cards of the
three corners, made by `make cards`. Each comes from block simulations at its corner: the ladder
alone, fed by the reference, mirror and drive, with its output node at 0 V for e_0 to e_6 and at
VREF for g, and the whole generator at codes 0 and 127 for I_fs, I_leak, the supply current and
lambda. At tt the 4-bit section's weights are off by -3.0%, -1.9%, -0.2% and +1.3% for C0 to C3,
the copies' bits C4 to C6 by less than 0.001%, and g is 0.094% (run C).

| parameter | meaning | unit |
|---|---|---|
| i_fs | output current at code 127, outputs at v_out | A |
| i_leak | output current at code 0 | A |
| e0 to e6 | relative weight errors of bits 0 to 6 | |
| g | relative conductance lost by an arm that ends at the output node | |
| lambda | relative change of the output current per volt about v_out | 1/V |
| v_out | output voltage at which i_fs was taken (0.85 V) | V |
| v_knee | knee below which an output stops sinking (0.05 V) | V |
| idd_0, idd_fs | supply current at codes 0 and 127 | A |
| tau | time constant of the output current's settling, 0 for none | s |
| v_supply_off, v_supply_on | supply window's ends (1.15 and 1.5 V) | V |

The model agrees with the transistor sweep within 0.023 LSB at tt and 0.033 LSB at ss_cold (run
C), where the specification holds it to 0.5 LSB. At ff_hot it misses by 0.10 LSB, because there
the output to sink ratio moves by 1.1% over the codes, which the model does not carry. The 0 to 64
step settles within 0.25 LSB in 5.29 us at tt, 7.91 us at ss_cold and 5.27 us at ff_hot on the
transistors, so tau is 0.95, 1.43 and 0.95 us, and the model's own step settles within 0.09 us of
those times, where row `model_settling` allows 1 us.

`make yield` runs the model over 10,000 draws of e_0 to e_6 and g a corner, drawn from a
Gaussian fitted to the mean and covariance of 30 mismatch samples of the ladder. Every draw met a
DNL of 0.5 LSB and an INL of 1 LSB at tt, ss_cold and ff_hot, so at 95% confidence at least 99.96%
of such draws pass. That bounds 10,000 draws of the model from the fitted Gaussian, not the yield
of silicon: it leaves out the error of the fit and every effect that the model does not carry.
With 30 samples a fitted sigma may be 1.34 times low at 95% confidence, and with the covariance
scaled to that bound every draw still passes, with a worst DNL of 0.343, 0.459 and 0.337 LSB and a
worst INL of 0.272, 0.347 and 0.255 LSB at tt, ss_cold and ff_hot. The details are in
`doc/yield.md`.

## Switch drive

The seven code bits drive 22 gate nets, one GO and one GD net for each copy of the ladder (GO =
not C, GD = C). The drive also decodes code 0 for the output-node loop and the output switches:
ZERO is high at code 0 only, and ZEROB is its complement. `rtl/codebias_drive.sv` holds the logic,
and `flow/run.sh` takes it through the stock OpenROAD flow on sky130hd. The flow loads each gate
pin with its switches' measured capacitance (2.48 pF on a whole copy's net, 0.50 pF on an arm's)
and ZERO and ZEROB with an estimated 0.10 pF each. It times the code pins to the outputs against
a 10 ns virtual clock at ss, -40 C, 1.60 V and ff, -40 C, 1.95 V with a 5% derate, and sizes the
drivers to their loads: a buf_12 on each whole copy's net, a buf_8 on each arm's and a buf_2 on
ZERO and ZEROB. `cells/codebias_drive.spice` is written from the routed netlist by
`cells/codebias_drive.py`, which gives every transistor drain and source areas and perimeters from
its width with the 0.29 um diffusion length of the hand-written cells.

| figure | value | run |
|---|---|---|
| cells, area | 42 cells, 577 um2 on a 60 x 60 um die | `make flow` |
| routing violations | 0 | F |
| worst slack, setup and hold | 0.2769 ns (hold, fast corner), setup 0.311 ns | F |
| logic bench, all 128 codes | 0 failures of 4,704 checks, 0 unknown outputs | F |

## Layout

The ladder and the output sink are drawn. `layout/codebias_ladder.tcl` places the ladder's 144
units of 10/20 um and 56 dummies from the kit's pfet_01v8_lvt generator, one copy a column, in one
n-well with an n-tap ring (217.7 x 243.3 um). `layout/codebias_sink.tcl` places M0, the four
output mirrors and the replica's mirror unit in one common-centroid row of 10/4 um units, the
cascodes in a second row of 4/2 um units, and the switches, Cc, Rz and the gate filter beside
them. Both pass Magic and KLayout DRC and netgen LVS (`signoff run signoff/ladder.toml` and
`signoff run signoff/sink.toml`), and every bench of the generator simulates both extracted.

![Ladder layout](ladder_layout.png)

![Sink layout](sink_layout.png)

## Nanoamp variant codebias_na

codebias_na has the pins of codebias and sinks nanoamps: each output sinks code/127 of about
150 nA at 1.8 V and 27 C, an LSB near 1.2 nA. The same core sets the code. A branch at an eighth
of M0's current is split sixteen ways between identical nfet_01v8 units at one gate, whose common
source a small loop holds at the ladder's output node, and four of the sixteen drive the pins
through cascodes. The outputs hold from 0.5 to 1.35 V, so a pfet diode biased at a few nanoamps
can take its current straight from a pin. At code 0 the output cascodes are off, and the pins
carry only their own junctions' leakage.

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

Use the variant where its current is within a factor of a few of the bias you need. The split is
exact by symmetry, so the linearity is that of the core, and the outputs' mismatch is that of the
units (sigma 1.4 to 1.9% for a pair at code 64 at tt). At 125 C the junctions of the split's common
source and of each output's path leak into the outputs, about half of the code-1 current at fast
process, so the lowest codes read high there. Full scale follows the core's current with
temperature.

## What was not measured

- Noise. No noise analysis of the outputs was run.
- Supply rejection, and the outputs' response to a supply step.
- The layout of every block except the ladder and the sink, and resistance in their extraction.
  The nanoamp variant's split and its VGN loop are schematics.
- Mismatch at ss_cold and ff_hot for the output match, which was run at tt only.
- The spread of full scale under mismatch. Only process corners were run for it.
- Corners other than the three above are in `doc/crossings.md`, run once, with the ladder and the
  sink extracted. At fast process and 125 C each output's junctions leak about 2.6 nA, so the
  output to sink ratio at code 1 reads 1.1 to 1.5% high (about 0.45% against the ladder's own
  current).
