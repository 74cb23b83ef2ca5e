# codebias

codebias is a 7-bit programmable bias-current generator for SKY130 with four sink outputs. Analog
front ends take every tail and bias current from it, and their calibration loops use it as a current
DAC. The code is a static pin input. It runs from 1.62 to 1.98 V over -40 to 125 C.

The generator is built around a MOSFET-only R-2R current divider of pfet_01v8_lvt pseudo-resistors
(E. A. Vittoz, "Passive and Parasitic Devices in CMOS", sections "MOS transistor operated as a
pseudo-resistor" and "Example of application: R-2R D/A converter"). Every ladder device and every on
switch shares one gate voltage (VSS) and one well (VDD), so the ladder splits its input current as its
R-2R prototype would, while both of its pseudo-grounds lie past the drain-end pinch-off.

## Block diagram

```
 VDD ──┬────────────────┬──────────────────────────────────────────┐
       │                │ PB                                       │ WELL = VDD
 ┌─────┴──────┐    ┌────┴───────────────┐                          │
 │ _ref       │ PB │ _mirror, long L    ├─ ITAIL (55 nA) ────────┐ │
 │ beta mult. ├───►│ TOP = 8 x I_ref    ├─ ILEVEL (1 x I_ref) ─┐ │ │
 │ + start-up │    └────┬───────────────┘                      │ │ │
 └────────────┘         │ TOP (20 uA)                          │ │ │
                   ┌────┴──────────────┐                       │ │ │
 C0..C6 ─► _drive ─┤ _ladder, R-2R     ├─ DUMP ─ VSS           │ │ │
          GO, GD   │ all gates at VSS  │                       │ │ │
                   └────┬──────────────┘                       │ │ │
                        │ NODE (0.21 V)                        │ │ │
      ┌─────────────────┴──┐  INN ┌──────────────────────────┐ │ │ │
      │ _ota, 5T, PMOS in  │◄─────┤ _level: FS-density nfet  │◄┘ │ │
      │ INP = NODE         │ VREF │ diode over a res_high_po │   │ │
      │ ITAIL ◄────────────┼──────┤ string with a tap        │   │ │
      └─────────┬──────────┘      └───────────┬──────────────┘   │ │
                │ NGATE                       │ VCASC            │ │
      ┌─────────┴─────────────────────────────┴──────────────┐   │ │
      │ _sink: M0 (drain NODE), Cc + Rz from NODE to NGATE,  ├── OUT0..OUT3
      │ four mirrors, each with a cascode at VCASC           │   (0.5 to 1.2 V)
      └──────────────────────────────────────────────────────┘
```

The reference sets I_ref = 2.5 uA, and the mirror feeds 8 I_ref into the ladder's top node. Bit k
of the code steers 2^k/128 of that current to NODE, and the rest goes to DUMP, so full scale is
127/128 of TOP. An OTA holds NODE at VREF by driving the gate of the sink M0, and the same gate
drives four cascoded output mirrors. Each output sinks the code current into its pin.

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
| `codebias_mirror` | `cells/codebias_mirror.spice` | pfet_01v8 mirror of 16/8 um units |
| `codebias_ladder` | `cells/codebias_ladder.spice` | 29 pfet_01v8_lvt units of 48/9.6 um, trimmed switches |
| `codebias_level` | `cells/codebias_level.spice` | full-scale-density diode over a res_high_po tap string |
| `codebias_ota` | `cells/codebias_ota.spice` | five-transistor OTA, pfet input, 55 nA tail |
| `codebias_sink` | `cells/codebias_sink.spice` | M0 and four cascoded mirrors of 160/8 um, Cc 9.8 pF, Rz 220 kohm |
| `codebias_drive` | `cells/codebias_drive.spice` | sky130_fd_sc_hd inverters and buffers |
| `codebias` | `cells/codebias.spice` | top level with estimated wire loads |

## Results

All figures below come from the schematic (no layout is drawn yet), from the run
`signoff run signoff/codebias.toml`, which runs every bench at tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C). Mismatch figures use 30 fixed-seed samples.
`make bench BENCH=NAME CORNER=CORNER` reruns one bench at one corner.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bad codes, no mismatch | 0 | 0 | 0 | 1 | sweep |
| DNL, no mismatch (LSB) | | 0.017 | 0.39 | 0.67 | sweep |
| INL, no mismatch (LSB) | | 0.13 | 0.38 | 0.40 | sweep |
| worst DNL, 30 samples (LSB) | 0.5 | 0.21 | 0.68 | 0.79 | sweep |
| worst INL, 30 samples (LSB) | 1.0 | 0.27 | 0.52 | 0.47 | sweep |
| full scale at 27 C (uA) | 12 to 34 | 19.7 | 17.0 | 23.3 | fullscale |
| full-scale drift, -40 to 125 C (%) | reported | 42 | 44 | 40 | fullscale |
| output match, sigma of OUT0 less OUT3 (%) | 1.0 | 0.26 | | | match |
| compliance shift, 0.5 to 1.2 V (%) | 1.0 | | 0.054 | | compliance |
| start-up after a 10 us ramp (us) | 20 | 8.1 | 9.4 | 6.8 | startup |
| exit from the zero-current state (us) | 20 | 0.30 | 0.41 | 0.26 | startup |
| supply current (uA) | 120 | 27.5 | | | supply |
| worst phase margin, codes 1 to 127 (deg) | 60 | 71.5 | 73.2 | 66.3 | loop |
| pinch-off margin (V) | 0.15 at ff_hot | | | -0.034 | pinch |
| NODE level (V) | 0.15 to 0.30 | 0.215 | 0.166 | 0.290 | sweep |
| V_TOP, highest over the codes (V) | 1.30 at ss_cold | 1.016 | 1.068 | 0.974 | sweep |

An empty cell is a corner at which that row is not run. The pinch-off margin is 0.084 V at tt and
0.098 V at ss_cold in `make bench BENCH=pinch CORNER=tt` (and `CORNER=ss_cold`).

Rows that are not met stand in `signoff/pending` with their reasons. The main open items are the MSB
weight at ff_hot, where the kit model's split error differs from tt, and the pinch-off margin.

## Testbenches

| bench | what it runs | time at one corner, one sample |
|---|---|---|
| `benches/sweep.sp` | 128 codes, one operating point each; `tools/linearity.py` | 7 s |
| `benches/fullscale.sp` | code 127, then a temperature sweep | 4 s |
| `benches/match.sp` | code 64, four outputs | 1 s |
| `benches/compliance.sp` | each output swept 0.5 to 1.2 V at code 127 | 5 s |
| `benches/startup.sp` | 10 us supply ramp, then the zero-current state | 6 s |
| `benches/supply.sp` | settled transient at codes 0 and 127 | 2 s |
| `benches/loop.sp` | loop broken at INP, codes 1, 2, 8, 64, 127; `tools/phase_margin.py` | 2 s |
| `benches/step.sp` | code steps 127 to 0, 0 to 1, 63 to 64 | 5 s |
| `benches/pinch.sp` | ladder with NODE forced and swept; `tools/pinch.py` | 10 s |
| `benches/polarity.sp` | NODE released from 0 V and 0.6 V at codes 1, 64, 127 | 6 s |

The times were taken with `signoff sim signoff/codebias.toml BENCH --corner tt --samples 0` on an
8-core machine. The whole `signoff run signoff/codebias.toml` took 2 min 15 s there.

## Use

You need the `signoff` tool, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the
project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the set-up and the work:

    make sweep      # whole generator, all 128 codes at tt, prints bad_codes, DNL and INL
    make test       # pytest, then signoff run on each configuration in signoff/

Both install the Python packages (numpy, scipy, pytest) if they are missing. `make sweep
CORNER=ff_hot` sweeps another corner. Like `signoff sim`, `make sweep` exits non-zero when a row that
the sweep prints is missed at that corner; at tt that is `output_ratio`, which is pending.

## Scripts

| script | use |
|---|---|
| `tools/linearity.py` | DNL, INL (endpoint), bad codes and the loop's levels from the sweep; fails on a failed operating point |
| `tools/phase_margin.py` | phase margin and DC loop gain from the loop bench's AC data |
| `tools/pinch.py` | pinch-off level and split slope from the pinch bench's sweeps |
| `tools/ladder_trim.py` | switch trims of the ladder at tt, and the trimmed ladder's DNL at each corner |

## Documents

| file | contents |
|---|---|
| `doc/design_review.rst` | faults found in the plan, their fixes and the tests that cover them |
| `doc/design-notes.md` | failures met during design, with cause and fix |
| `doc/attempts/` | recorded attempts at rows that are not met |
