# Design notes

Each entry is a failure met while the generator was designed: what failed, its cause and its fix.

## Ladder split error in the kit's models
The first sweep at tt (`make sweep`, schematic) gave a DNL of +1.7 LSB at code 64 and an INL of
0.9 LSB, with the ladder built exactly as its R-2R prototype (29 equal units of 48/9.6 um). The MSB
arm took 50.65% of TOP. A plain ngspice deck of a two-stage split (not kept) showed the same error on
its own, falling only from 2.7% to 1% as L grew from 0.5 to 20 um, and changing sign near 5 uA in
weak inversion. The kit's BSIM4 cards are
source-referenced, so a non-saturated unit and a pinched unit do not add up as the pseudo-resistor
theory says (Vittoz, "Passive and Parasitic Devices in CMOS", section "MOS transistor operated as a
pseudo-resistor"). Each arm's switch width is trimmed at tt, 27 C, by a Newton search on the seven bit
currents, `python3 tools/ladder_trim.py` (45.34 to 52.79 um against the 48 um unit). The sweep at tt
then gives a DNL of 0.017 LSB.
The same trims leave about -0.4 LSB at ss_cold and +0.7 LSB at ff_hot on the MSB, because the
model's error depends on temperature and process. Other unit shapes of the same area (34/13.6,
68/6.8, 100/4.6, 30/19 um) leave 0.6 to 0.7 LSB at ff_hot after the same trim, so the corners stay
open (doc/attempts/function-corners.md).
The fix was to segment the ladder into eight equal 4-bit copies, which split the three top bits by
symmetry, and the trim was dropped. The nominal DNL on the extracted ladder is now 0.19, 0.14 and
0.26 LSB at tt, ss_cold and ff_hot (`make plots`, doc/plots.md).

## Output to M0 ratio moves with the code
The sweep at tt (`make sweep`, schematic) shows the OUT0 to M0 ratio at 1.0228 at code 1 and 1.0017
at code 127, a spread of 2.1% against the 0.3% that the design review asks for. The cascode bias puts each mirror drain
n UT ln(127/k) above NODE, 165 mV at code 1, and nfet_01v8 in the 8 to 20 um length bin shows an
output conductance that barely falls with L: a plain ngspice deck of one mirror pair (not kept) gave
2.2% for a 180 mV drain step at 155 nA, for L from 8 to 16 um. The
resulting INL is 0.13 LSB at tt. The fix is the cascode-bias loop of `codebias_casc`, which holds
every mirror drain at NODE's level (the entries on the cascode bias below). The spread is now
0.069% at tt.

## OTA tail from a narrow device
In a plain ngspice deck of the mirror (not kept), a single pfet_01v8 of 0.42/20 um for the 50 nA
tail stopped ngspice at ss with a model fault (Pclm not positive). Narrow pfets also carry far more than their W/L says. The tail is two 0.6/16 um
devices in series, about 55 nA.

## Reference resistor read short
A first startup bench of the reference and mirror alone (not kept) showed that four 12.5 um
res_high_po segments gave 2.75 uA at tt instead of 2.5 uA, because each segment also
carries about 0.4 kohm of head resistance. The segments are 13.8 um long, which gives 2.50 uA.

## Polarity runs too short
The first polarity bench (`make bench BENCH=polarity`) stopped 200 us after releasing NODE from 0 V or 0.6 V and read errors of 15 to
650 mV. The loop slews NGATE at the tail current over Cc and the sink gates, about 2 mV/us, so
recovery from a rail takes up to 0.75 ms. The runs now last 1.5 ms, and NODE settles within 1 mV.

## OTA gain with its inputs at 0 V at ff_hot
In a plain ngspice deck of the OTA with an ideal 55 nA tail (not kept), with both inputs at 0 V at
ff_hot the input pair's source sits so low that the gain falls below 40 dB
once OUT is above 0.47 V (25.7 dB at 0.565 V, the code-127 gate level). The pair's source, with its
well tied to it, sits only 0.66 V above the gates at 27 nA there, so the device on OUT's side has
under 0.1 V across it. The pair is now pfet_01v8_hvt of 10/4 um, whose source sits 0.78 V up at
ff_hot, while at ss_cold with the inputs at 0.3 V the tail still keeps about 0.2 V. The OTA bench
(`benches/ota.sp`, row `ota_gain`) reads the smallest gain with the inputs at 0, 0.15 and 0.3 V over
the NGATE levels of codes 1 to 127: 43.0 dB at ff_hot, against 28.1 dB with the old pair, and
43.0 to 43.9 dB at the four crossing corners (`signoff sim signoff/codebias.toml ota --corner
tt,ss_cold,ff_hot -j 3 --out build/ota`). In weak inversion gm does not depend on the threshold, so
the loop's phase margin moved by 1.5 degrees at most (69.8, 72.1 and 67.5 degrees at code 1).

## OTA pair and load lengths
In the same OTA deck, an input pair at L 8 um gave 39.6 dB at tt against 45.3 dB at L 4 um, because gm per current drops at
long L in the kit's pfet cards while the load's gds sets the output conductance. A load at L 40 um
has no model (the nfet_01v8 bins end at 20 um). The pair stays at 20/4 um and the load at 4/20 um.

## Loop data file name
The first loop run wrote one file named `loop_code` and failed, because ngspice reads `$code.txt` as
one variable name. The deck builds the name as `loop_code{$code}.txt`.

## Pinch-off margin short at every corner
The pinch bench (`make bench BENCH=pinch CORNER=...`, schematic) reads margin_v = 0.084 V at tt, 0.098 V at ss_cold and -0.034 V at ff_hot, against
at least 0.15 V at ff_hot. The code-64 current never stays flat below pinch-off: the arms' drain-end
output conductance alone moves the MSB split by -0.18 to -0.23 %/V near NODE = 0.1 V, which uses up
the 0.05 LSB allowance within 0.15 to 0.2 V. At ff_hot the split bends from about 0.34 V, well below
the 0.56 V that the plan estimated, while the loop holds NODE at 0.29 V there. No fix yet: a lower
NODE at ff_hot, a DUMP held at the NODE level, or a ladder with a higher drain-end pinch-off are the
candidates. The row pinch_margin is pending.

## Pinch bench took minutes under signoff
At ff_hot the pinch bench took 2 min 12 s under signoff and 3 s in a plain ngspice run. signoff runs
ngspice in its HSPICE-compatible mode, in which every point of the NODE sweep needed gmin stepping to
solve the whole generator that the same deck holds for its regulated NODE level. That generator's
supply is now switched off after its operating point, and the bench takes 8 s.

## Slow tail after a code step
After the 63 to 64 step at tt (`make bench BENCH=step`, schematic), OUT0 seemed to drift by 0.1 LSB
over 300 us, and the overshoot figure read 33%. The drift was no circuit effect. The trapezoidal
rule rang point to point on the current of the held output, alternating by 0.06 uA (0.4 LSB) between
two branches, and the printed points fell on one branch while the averages read both. The step and
startup benches now integrate with gear (`.options method=gear`). The 63 to 64 step then settles
within 0.25 LSB 0.39 us after the edge, and its overshoot is read after the switches' charge glitch,
which ends where NODE is back within 5 mV of VREF (0.71 us after the edge at tt).

## Recovery from code 0
At code 0 the OTA drives NGATE to VSS. After a step to code 1, NGATE slews at about 2 mV/us for 45 us
before the output moves, overshoots once by 30% and settles within 0.25 LSB after 181 us at tt. The
code is a static pin, so this is a datasheet figure, not a fault.

## Pinch-off measured by the split's knee
The first pinch bench took V_P where the code-64 current had fallen by 0.05 LSB from its value at
NODE = 0.1 V, which counts the arms' output conductance past pinch-off as pinch-off itself (0.046 V
of margin at tt and -0.040 V at ff_hot on the segmented 24/9.6 um ladder). The bench now measures
V_P on one arm unit at its own gate and well, with its drain at 0 V, as the source level at which
U_T g_ms/I has fallen to 0.74, the EKV pinch-off level where the forward current is ln^2 2 of
I_spec. Run with `make bench BENCH=pinch CORNER=ff_hot` (schematic), it gives 0.408 V at ff_hot and
0.356 V at ff, 1.62 V, 125 C. The knee is still printed (knee_margin_v, a stretch row).

## Pinch bench slow under signoff
The pinch bench took 12 s in plain ngspice and 1 min 51 s under signoff, whose compatibility mode
made every point of its three DC sweeps cost about 0.1 s with the 144-unit ladder in the deck. The
sweeps now step by 5 mV instead of 2 mV, and the split's slope is fitted over 20 mV either side of
NODE instead of 10 mV. The bench takes about 70 s a corner.

## No n-well junction model in the combined library
The OTA pair's well sits on ITAIL, and its junction to the substrate was not modelled. The combined
library (libs.tech/combined) has no card named ps2nw. Its `sky130_fd_pr__model__parasitic__diode_pd2nw`
carries the n-well to p-substrate constants (cj 9.155e-5 F/m2, mj 0.4509, js 4.21e-18 A/m2, the same
as the ps2nw card of libs.tech/ngspice), with area in um2 and perimeter in um. A plain ngspice deck
(not kept) read 114.5 fF at 1 V of reverse bias for 1,000 um2 and 130 um, as those constants give.

## PTAT output-node level
The first-cut level ran the PTAT level current into a tap string, so VREF went from 0.166 V at
ss_cold to 0.290 V at ff_hot. No PTAT level can keep NODE 150 mV below the arms' pinch-off at 125 C
(0.356 V at ff, 1.62 V) and above 0.15 V at -40 C with the OTA's 3 sigma offset. The level current now
runs through an nfet_01v8 diode (20/2 um) over nine segments of the reference resistor's own shape,
and a tap string of twenty equal bars across the pair gives VREF as a quarter of the diode's gate
level, so the PTAT drop cancels the diode's falling V_GS. In plain ngspice decks of the reference,
mirror and level (not kept), VREF stayed within 176 to 184 mV from -40 to 125 C at tt, ss and ff at
1.62 and 1.98 V, and within 172 to 188 mV with the resistor corner swapped (ss devices with low
resistors, ff devices with high resistors). The sweep bench at tt, ss_cold
and ff_hot with `--at temp=-40,125`, and at ff_hot with `--at vdd=1.62`, reads VREF from 176.8 to
181.5 mV and NODE from 176.1 to 181.9 mV.

## Cascode bias loop margin at code 1
The first cascode-bias loop (`signoff sim signoff/codebias.toml loop --corner tt`, schematic) had
54 degrees at code 1, with its crossing at 114 kHz. At code 1 the replica carries about 19 nA, so
the pole at its mirror drain comes down near 160 kHz, and VCASC carried only the cascodes' gates.
A 30 x 30 um MIM capacitor on VCASC (about 1.8 pF) brings the crossing to 27 kHz and the margin to
80 degrees or more at every code at tt, ss_cold and ff_hot.

## Cascode OTA output headroom
In a plain ngspice deck (not kept), a pfet_01v8 pair with its well at its tail sat 0.84 V above
ground at ff_hot, only 76 mV above the 0.76 V that VCASC needs at full scale. The cascode OTA's pair
has its well at VDD, which raises its V_SG and leaves 0.26 V there. That pair shares the VDD well,
so it needs no well diode of its own.

## Mirror drains a few mV below NODE
With the cascode-bias loop the output to M0 ratio spread falls from 2.1% to 0.011% at tt, and the INL
without mismatch to 0.094 LSB (`signoff sim signoff/codebias.toml sweep --corner tt --samples 0`).
The mirror drains still sit 3.9 to 5.0 mV below NODE at tt, 2.0 to 3.2 mV at ss_cold and 5.8 to
6.9 mV at ff_hot, so the row mirror_drains (at least 0 mV) is missed. About 0.6 to 1.7 mV is the
cascode OTA's own error, since VCASC sits 0.1 to 0.3 V above the load's diode level at a gain of
43 dB. The rest, 2.2 to 3.8 mV at tt, is the 40/1 um cascodes' drain-induced shift, because the
replica's cascode drain is at VDD and the outputs at 0.85 V. The cascodes at L 2 um (replica 5/2 um)
cut the shift: the drains now sit 2.0 mV below NODE at tt, 0.02 mV at ss_cold and 4.6 mV at ff_hot
(`signoff sim signoff/codebias.toml sweep --corner tt,ss_cold,ff_hot -j 8`), so the row was still
missed. A narrower replica cascode (4.4 to 4.5 um) lifted the drains above NODE, but rested on the
kit's width terms between 4.4 and 40 um and left 0.4 mV at ff_hot. Every mirror and cascode is now
built of the replica's own units: the mirrors of eight 20/8 um units against the replica's one, the
cascodes of ten 4/2 um units against its one, so the replica's cascode runs at 1.25 times the
outputs' density by count, and the drains sit n UT ln 1.25 higher, 1.34, 0.71 and 2.65 mV above
NODE at tt, ss_cold and ff_hot. A drain above NODE costs INL, about 0.03 LSB a mV at tt, as the
20/8 um mirrors at 0.18 V have an Early voltage of only 3 to 5 V, so the ratio is kept near the
least that holds ff_hot at 0 (doc/attempts/mirror-drains.md).

## Sweep bench slow with the segmented ladder
With the 144-unit ladder and one buf_16 on each of the 22 gate nets, the sweep bench's 128 separate
operating points took about 4.7 s each under signoff (`signoff sim signoff/codebias.toml sweep
--corner tt`), so one sweep took some 10 minutes and the 93 sweeps of the dnl and inl rows would not
fit in CI. Under signoff's HSPICE compatibility mode most operating points needed dynamic gmin
stepping, about 500 Newton iterations each, and the 22 buf_16 cells held 968 of the deck's
transistors. The bench now makes one DC sweep of a code source whose behavioural sources give the
seven bits, so each code starts from the last one's solution, and the drive uses buf_8, the smallest
kit buffer rated for the gate nets' load. One sweep now takes 3 min at tt
(`signoff sim signoff/codebias.toml sweep --corner tt --samples 0`), with the same figures as before
to the digits printed. A continuous ramp of the bits between codes, tried in a plain ngspice copy of
the bench deck (not kept), was slower: 41 gmin steppings over six codes against five. Other plain
ngspice copies of the deck (not kept) showed where the time goes and that the gmin stepping stays:
with ideal sources in place of the drive cells each iteration took a third of the time, but the
iteration count was the same; a fixed VCASC in place of the cascode-bias loop, codes in Gray order,
and rshunt of 1e10 or 1e9 ohm each left 9 to 20 gmin steppings in 32 codes. With gmin stepping traced,
the steps stall near 3e-9 S, the conductance of the nanoampere nodes (the OTAs' tails and outputs and
the start-up's pull-up). The whole CI run therefore stayed longer than its aim until the drive's
fingers were merged ("CI time held by the drive's fingers" below).

## Switch gate load on the drive
Each copy's GO and GD nets carry five switch gates of 200 um2. `benches/gate_load.sp` reads them at
1.6 to 1.75 pF on and 1.9 to 2.4 pF off at tt, ss_cold and ff_hot (`signoff sim
signoff/codebias.toml gate_load --corner tt,ss_cold,ff_hot`). The inv_4 and buf_4 cells of the
first cut are rated for 0.27 and 0.26 pF at ss, -40 C, 1.60 V, so each net now has a buf_8 (5 pF in
the tt, ss and ff libraries). The flow check of those loads comes with the logic flow.

## Switch drive from the stock flow
The first run of `flow/run.sh` put a clock delay cell (clkdlybuf4s15_1) on each of the seven code
pins, the cell that the flow's buffer_ports picks when none is named, and a buf_16 on every gate
net. The port buffers are now named buf_2 (BUFFER_PORTS_ARGS in `flow/config.mk`), and the resizer
then gives each arm's net a buf_8 and each whole copy's net a buf_12, because at ss, -40 C, 1.60 V a
buf_8 takes 6.2 ns into 2.48 pF, more than the 6 ns between the port delays. The worst slack is
0.34 ns (setup, slow corner) and 0.27 ns (hold, fast corner). With the faster edges, the 63 to 64
step's glitch peak at tt grew from 13.3 to 14.7 LSB and its settling from 0.613 to 0.628 us
(`signoff sim signoff/codebias.toml step --corner tt`), while the sweep and the ladder bench at tt
read as before.

## Ladder layout
The ladder is drawn by `layout/codebias_ladder.tcl` from the kit's pfet_01v8_lvt generator, one
copy a column in the order dummy, 4, 6a, 5a, 6b, 6c, 5b, 6d, lo, dummy, with a dummy row at the top
and bottom (56 dummies), in 217.7 x 243.3 um. Three faults were met on the way to a clean
`signoff run signoff/ladder.toml`:

- Magic's DRC found mcon.2 and met1.1 errors at the corners of the n-tap ring. The kit's
  `sky130::guard_ring` draws its contact strips at full length on all four sides when the via
  coverage is 100%, so they overlap at the corners. A coverage of 99% leaves the li ring whole and
  ends the strips short of the corners.
- LU.3 (p-diffusion within 15 um of an n-tap) failed 342 times with taps only in the outer ring,
  since the inner units lie up to 120 um from it. An n-tap strip in every 2 um gap between rows,
  joined to the ring, puts every unit within 6 um of a tap and adds no area.
- Magic's extraction warns "device missing 1 terminal" for the 56 dummies, whose drain and source
  are one node. LVS drops them as shorted dummies, so the warning is expected.

## Logic bench read defined pairs as unknown
The first run of the logic bench (`bash tb/run.sh`) reported the GO and GD pairs as neither on nor
off at codes 0, 32, 64 and 96, while the drive checks on the same nets passed. The steering function
tested its two gate arguments with `$isunknown({go_gate, gd_gate})`, and in Icarus 13 that call on a
concatenation of automatic arguments reads 1 for defined bits (a three-line module, not kept, gives
the same). The bench now tests each bit against 0 and 1. A copy of the RTL with GD6D left floating
and one with a 50 ps delay on GO0 (neither kept) gave 132 and 2 unknown outputs, so the reset test
sees x and z.

## Sweeps at ss_cold slower with the hvt pair
With the OTA's pfet_01v8_hvt pair, a sweep of the whole generator at ss_cold needed gmin stepping
at 60 of its 128 points and took 295 s, against 28 points and 159 s with the plain pair (`signoff
sim signoff/codebias.toml sweep --corner ss_cold --samples 0`, same drive and options). A 32-code
part of the sweep showed the same with the pair's well at VDD in place of the hvt devices (9 points
against 1). Neither more Newton iterations (itl1 up to 3000), gmin, rshunt, abstol nor vntol brought
it back. The currents are not affected, only the run time. The pair stays, because it holds the
OTA's gain at its input range; the CI time came back under its aim when the drive's fingers were
merged (below).

## CI time held by the drive's fingers
The CI run of commit b659d86 took 40 min 14 s against the 30-minute aim, and its 90 mismatch
sweeps took 70% of the CPU time. A sweep at ss_cold spends about 380 Newton iterations a code (48,505
in all, read with `rusage` in a plain ngspice copy of the deck of `signoff sim
signoff/codebias.toml sweep --corner ss_cold`, not kept), and every iteration evaluated the
drive's 754 transistors, 72% of the generator's: the kit's buf_12 alone is 32 fingers on four nets.
`cells/codebias_drive.py` now writes each kit cell that the flow placed as a subcircuit of its own
devices, with the fingers that share nets, model, W and L merged into one device with mult and m,
130 transistors in all. In plain ngspice runs of the ss_cold sweep deck without mismatch (not
kept), the sweep took 34 s in place of 89 s, with every output current within 5e-4 LSB; under
`signoff sim` a sweep at ff_hot now takes 17 to 19 s, against 61 to 73 s in the CI run. The 63 to
64 step reads the same glitch (14.5 LSB, -0.080 pC) and settling (0.62 us) at tt. itl2 at 500 in
the sweep takes another 10% off. The drive's devices draw their mismatch from the same seeded
sequence as the rest, so with fewer of them each mismatch sample of the analog blocks is another
draw than before, and the 30-sample figures moved (worst DNL 0.238 / 0.220 / 0.291 LSB against
0.226 / 0.206 / 0.276 at tt / ss_cold / ff_hot). The whole `.ci/run` on a clean clone of commit
a82e544 took 14 min 40 s, 9 min 10 s of it in the rows of `signoff run signoff/codebias.toml`.

## Attempt records that signoff could not find
The CI run of commit a82e544 kept row `mirror_drains_hv` open with an error: its `out_of_reach`
named the attempts as text ("doc/attempts/mirror-drains.md, attempt 6 ..."), and signoff reads each
entry as the path of a record. Each attempt at that crossing now has a record of its own,
`doc/attempts/mirror-drains-hv-6.md` to `-8.md`, and the row lists those files; the CI run of
commit 492df14 reads the row as missed and pending, with no error.

## Planted OTA fault left stale
The CI run of commit 766019a passed every row but failed the faults check. The patch of
`ota_inputs_exchanged` still named the old pair's lines, so it no longer applied to the new
`cells/codebias_ota.spice`. The patch was written again from the new cell, and with it the polarity
row misses by 1558 mV at tt.

## Drive cell without junctions
`cells/codebias_drive.spice` was written with bare W and L, because the kit's cell netlist carries
no drain or source areas, so the drive's transistors had no junction capacitance while every
hand-written cell had it. `cells/codebias_drive.py` now gives each finger ad, as, pd, ps, nrd and
nrs from its width, with the 0.29 um diffusion length of the other cells, and a merged device
carries one finger's areas because m multiplies them. The areas are written in um2 and the
perimeters in um, since ngspice scales areas by the square of the kit's `.option scale=1.0u` and
perimeters by the scale once. On the same routed netlist (with the code-0 decode), the 63 to 64
step at tt reads a glitch of 14.7 LSB and -0.080 pC with the junctions, against 15.9 LSB and
-0.080 pC without them (`signoff sim signoff/codebias.toml step --corner tt --samples 0`).

## Sink layout
The sink is drawn by `layout/codebias_sink.tcl` in 279.0 x 52.1 um. Three faults were met on the
way to a clean `signoff run signoff/sink.toml`:

- LVS found both resistors as res_generic_po. The first script ran Magic's full DRC before it
  wrote the GDS, and a GDS written after that check lacks the RPM layer (86/20), so the bars read
  back as plain poly. The script now writes the GDS first and checks after.
- A trial with three Cc plates failed capm.11 (capm within 1.34 um of other metal3) 354 times. The
  kit's MIM cell places its capm 0.73 um left of the cell's centre, so at a pitch of the side plus
  2.86 um each capm came 1.2 um from its left neighbour's bottom plate, and the bottom-plate bus
  ran 1.2 um above the capm. A pitch of the side plus 3.5 um and the bus 1.7 um away clear it. A
  trial with ten Rz bars, one filter bar and two plates is clean as well.
- A row that judged all six output pairs under one printed name was refused, because a sigma
  needs one value a sample. The row judges OUT0 less OUT3, and the bench prints the other five
  pairs beside it.

## Model without supply or settling
With VDD at 0 and the code pins high, the Verilog-A model read every bit as 1 against VDD/2 = 0 and
sank the full card current, where the transistors sink nothing, and it stepped between codes at
once, where the transistors take hundreds of microseconds to leave code 0. The model now multiplies
its code current and its supply current by a smooth window of the supply, 0 below 1.15 V and 1
above 1.5 V. The window's ends come from `benches/supply_ramp.sp`, a 0.1 V/ms supply ramp at code
64 run at 1.62 V (`signoff sim signoff/codebias.toml supply_ramp --corner tt,ss_cold,ff_hot --at
vdd=1.62 -j 3`): at ss_cold the outputs reach 1% of their current at 1.14 V and 98% at 1.52 V, at
tt 1.01 and 1.49 V, at ff_hot 0.82 and 1.45 V. The code current settles through an internal node
with a ddt branch, whose time constant tau the model bench takes from a 0 to 64 step of the whole
generator: 284 us to 0.25 LSB at tt and 299 us at ss_cold, so tau is 51.3 and 54.0 us. Row
`model_settling` holds the model's own step within 1 us of the transistors'.

## Model step read short
The model's first 0 to 64 step ran to 600 us, like the transistors'. With tau at 54 us its
exponential was still 0.001 LSB short of its final current there, so the final current, averaged
over the last 40 us, sat low, and the settling read 0.36 us early at ss_cold and 0.20 us at tt. A
tighter reltol and a shorter time step changed nothing. The model's step now runs to 1.5 ms, and
it reads within 1 ns of the transistors' at tt.

## Figures credited to one run disagreed
README.md, the datasheet, the design review and the ladder cell's header gave different worst DNL,
INL and phase-margin figures, each said to come from the CI run, because they were copied by hand
from several runs. The results tables in README.md, the datasheet and `doc/results.md` are now
written by `make results` (`tools/results.py`) from the report.json and values.csv of one run,
after it has checked that the run's committed inputs are the files of the commit that it names.

## Fast outputs: mirror drains collapsed at code 0
The first park opened a switch between each output cascode and its pin at code 0. With no path
for their current, the mirrors pulled their drains to VSS and went into triode, and at the step to
code 1 the drains rose 0.28 V in tens of nanoseconds. The mirrors' channel charge then moved onto
NGATE, which jumped 30 mV, and OUT0 overshot by 138% (step bench, tt). Each output is now steered by
a switch pair: to its pin, or at code 0 to VDD, so the cascodes keep conducting and the mirror
drains stay at NODE's level through code 0.

## Fast outputs: NODE charged by a large code step
At the 0 to 127 step the ladder's 20 uA arrives at NODE at once while M0 still carries the park
current, so NODE rose to 1.07 V within 0.2 us. NGATE, with the boost, reached its final level in
about 5 us, but the charge on NODE (about 4 pF) then had to leave through M0, whose mirrors passed it
to the outputs as a 10% overshoot, and the cascode-bias loop, which follows NODE, took the mirror
drains down to 0.03 V meanwhile. The settling to 0.25 LSB took 16 us at tt. A clamp from NODE to
VSS, turned on by the boost comparator above a second threshold, now takes that charge, so it
never reaches the outputs, and NODE stays within about 0.1 V of VREF after the first 50 ns.

## Fast outputs: boost comparator too slow
The first boost comparator ran on a 55 nA tail, and its output drove the clamp's and the boost
mirror's gates, about 3 pF, at 32 mV/us, so it caught NODE only after NODE had reached TOP. Its
tail is now 1.2 uA, and the devices on its outputs are short, so its outputs slew a few V/us.

## Fast outputs: replica drain coupled up at power-up
At power-up the outputs came up only when VCASC did, 3 to 4 us after NGATE. The cascode OTA's
SENSE gate couples the replica drain up with VDD (to 1 V) while the replica mirror is still off,
and the OTA, seeing the replica drain above NODE, held VCASC at VSS until NGATE rose far enough for
the replica mirror to pull its drain down. A small nfet from the boost comparator's output now
pulls the replica drain down while NODE is above VREF; at balance it only leaks.

## Fast outputs: no boost at code 1
With the clamp and the boost on one comparator output, the clamp held NODE where the comparator's
excess matched the code current over the clamp's ratio. At code 1 that left an excess of 8 nA and
a boost of 60 nA, and the outputs reached 90% 56 us after the ramp's start. The comparator now has
one device on INP against two on INN, with a 1:2 load on the boost's side and a 1:6 load on the
clamp's: the boost starts at n U_T ln 4 and the clamp at n U_T ln 12, so the boost is at full
strength whenever the clamp holds NODE.

## Fast outputs: boost chatter at ss_cold
After the 0 to 127 step at ss_cold the output-node loop fell into a limit cycle: with the boost
on, the OTA's tail rose 50 times, the loop's crossing passed the second pole, NODE rang past the
boost's threshold, and the boost turned on again. VREF, a 0.34 Mohm tap, was pulled 0.13 V by the
input devices' gates at the same time. Three changes end it: a 2 pF MIM on VREF; the boost's
mirror ratio cut from 8 to 3 and its threshold raised to n U_T ln 4; and a tail that follows the
code, an eighth of an M0 unit's replica current, so the loop's crossing rises with the second
pole at high codes and the residue after the boost settles in a few microseconds instead of
crossing the threshold again. The same tail added to the cascode-bias OTA moved that OTA's offset
with the code and raised the output-ratio spread from 0.05 to 0.10% at tt, so that OTA keeps its
fixed tail.

## Fast outputs: INL of the smaller sinks
With the mirror units at 10/4 um, a quarter of the 20/8 um units' area, INL without mismatch at tt
rose from 0.147 to 0.150 LSB, over `inl_nominal`. The output to M0 ratio grew 0.08% from code 1 to
127, because the mirror drains rose 3.2 mV above NODE over the codes: the 4/2 um cascodes reached
moderate inversion at full scale (IC about 2), where the replica's 1.25 density offset is larger
than n U_T ln 1.25. Cascodes of twice the W/L keep them in weak inversion, the offset stays flat and
INL at tt is 0.140 LSB. The cascodes are now eighteen 4/2 um units an output and two in the
replica (see the next note).

## Fast outputs: M0 read through a copy
With the sink extracted, M0's eight units carry the extractor's names, so the sweep could no
longer read M0's current by its instance name, and the loop bench's operating-point print failed
the same way. The sweep reads M0's current from a copy of its eight units in the bench, with gate
and drain on NGATE and NODE; the loop bench no longer prints M0's current.

## Supply bench read no device current
The supply bench saved the boost and clamp currents ahead of its loop of runs, and read zeros
with ngspice's window warning. Each `reset` drops a device's saved currents, so the bench now saves
after the reset of each run.

## Sink layout: VSS label off the ring
With the cascode rows made taller, LVS found every nfet body on an untied substrate. The VSS label
sat on the guard ring's edge at the ring's mid-height, and the kit's ring generator places that
edge on its own grid, so the label's box fell just outside the metal. The label now sits on the
tap strip between the rows, whose coordinates the script sets itself.

## Glitch charge not halved
The 63 to 64 step's glitch charge in OUT0 fell from -0.080, -0.062 and -0.121 pC at tt, ss_cold
and ff_hot to about -0.06, -0.045 and -0.08 pC with the fast loop (step bench), mostly because the
filter in front of the mirrors' gates spreads what passes through M0. It was not halved. The charge
is the NODE-side switches' channel charge: at the major carry the four C6 copies' switches to NODE
turn on and the other copies' turn off, twenty gates against fourteen, each a 10/20 um unit of
about 1.7 pF of oxide, and the loop returns NODE to VREF, so that charge leaves through M0 and
reaches the outputs whatever the drive's edges. Slower edges spread it in time but leave its area,
and halving it would take switches of a different size or compensating half-size devices on the
opposite nets, a change of the drawn ladder that this step did not make.

## Replica diode out of headroom at a crossing
With the replica cascode's drain fed through a 1/2 um pfet diode, the crossing of slow process,
1.62 V and -40 C with the low resistor corner (ss_rc_low, full scale 18.9 uA) read INL 0.565 LSB and
an output ratio spread of 0.59% (`signoff sim doc/crossings/crossings.toml sweep --corner
ss_rc_low`). The diode dropped about 1.2 V at the replica's 2.4 uA, the replica cascode went into
triode above code 96, and the loop pushed VCASC up until the mirror drains sat 37 mV above NODE at
code 127. A 4/2 um diode drops about 0.9 V there: INL 0.111 LSB and a spread of 0.05% at that
crossing, while the drains still sit 1.46 mV above NODE at ss, 1.98 V, -40 C.

## Sweeps slower with the fast loop
The code sweep needed gmin stepping at many more points once the boost comparator, its diodes and
mirrors, and the tail that follows the code were added (21 to 64 of the 128 points at tt against 6
before), and the CI run took 1.5 hours. The cause lay in the simulator's mode, not in the
continuation from one code to the next. signoff runs ngspice in its HSPICE-compatible mode
(ngbehavior=hsa), and in that mode a .dc sweep solves every point as a new operating point from
the initial junction guesses: the comparator's picoamp nodes then took 700 to 900 Newton iterations
a code, or gmin stepping. The same deck without hsa ran in 57 s against 196 s. KLU and
`.option rshunt` had been tried first and moved currents by 0.003 to 0.005 LSB, so neither was
kept.

The generator's sweeps now step the code in a transient instead (`benches/code_steps.inc`): the pins
count through the codes as a binary counter, one code a second with 100 ns edges, and each code is
read at the end of its hold. Gear integration lets the steps grow to half a second within a few
dozen points after each edge, and each point starts from the last. A tt sweep takes 22 s in place
of 196 s, and its 128 codes agreed with the .dc sweep's within 3e-6 LSB at tt (trtol 7, 50 and
200 gave the same values). Each sweep compares every code's OUT0 and M0 currents halfway through
the hold with those at its end and writes no points unless they agree within 1e-5 of full scale.

## Nanoamp split: junctions at the pins
The first cut of codebias_na put each output cascode's drain on its pin through a switch pair, as
the sink does. The split-share spread read 0.32% at tt and 0.47% at ss_cold against 0.2%, with
the code-1 share high. The cause was the kit's 1 pS on every junction: four junctions at 0.85 V on
each output came to about 4 pA, against 1.17 nA at code 1 (0.84 nA at ss_cold). The cascodes'
drains now sit bare on the pins, and code 0 turns the output cascodes off by switching their gates
from VGN to VSS, so no switch touches the pins.

## Nanoamp split: leakage at 125 C
The first cut's 30/7.5 um units and 40 um wide cascodes leaked about 1.2 nA into each output at
ff_hot (about 10 pA per um of junction width at 125 C), nearly an LSB: one bad code, DNL 0.80 LSB
at code 1. The units are now 6 um wide, which brings the code-0 output to 0.25 LSB and DNL to
0.25 LSB at ff_hot. The leakage of SN (the branch's drain, about 80 pA, and the units' sources)
still comes through the split, a sixteenth at each output, and each output path adds its own, so
at 125 C the pins' current at code 1 is about half again the split's share. The split-ratio row
therefore reads the units' own currents (`benches/split_na.sp`), and the pins' share against the
branch is printed beside it.

## Nanoamp split: short lvt cascodes
Cascodes of nfet_01v8_lvt shorter than 1 um left the unit drains 3.1 to 5.8 U_T past the units'
pinch-off at ss_cold, short of 6 U_T, because the lvt device's threshold rises at short L (0.18
to 0.5 um) and the units reach moderate inversion at full scale when cold. The cascodes are
40/1 um: W/L 40 at the units' gate with the lower threshold puts the drains (VT0 - VT0_lvt)/n +
U_T ln(W/L ratio) above SN.

## VGN loop: slow tail
The VGN OTA on CTAIL's 55 nA alone slewed VGN's 13 pF at 4 mV/us, so VGN took about 100 us to
come up after a supply ramp. A local mirror gives the pair eight times CTAIL (440 nA), so VGN
comes up from VSS within 20 us at every corner with the loop's margin above 74 degrees.

## VGN loop bench: a reactive break gave noise
The VGN loop's AC response broken with 1e12 H and 1 F, as the generator's loop bench does, was
noise from a few kHz up (about 0.15 in magnitude, random phase above 100 kHz), and still with 1e7 H
and 1 uF: the reactive break is badly conditioned in this circuit. The bench solves the operating
point with the loop closed through 1 ohm, opens the break to 1e15 ohm for the AC run, drives SENSE
from a source at the closed loop's SN, and checks that the open loop lands on the same SN within
0.1 mV.

## Nanoamp start-up at code 1
At code 1 and ss_cold the outputs reached 90% 53 to 55 us after the supply ramp, against 50 us.
VGN lagged its level while the branch came up, so the units carried a fraction of their current
while the cascodes, following VGN, lifted the unit drains about 80 mV past their level, and the
units' 0.8 nA then had to pull the drains down. A faster VGN OTA (16 times CTAIL) changed nothing
(53.8 us). Halving the units' gate area (6/10 um in place of 6/20 um) halved VGN's load, and the
outputs now reach 90% within 32 us there. The start-up bench first read 3.5 us at code 1, from a
few nA that the outputs pass while the pins and NODE come up with the supply; it now takes the
last rising crossing.

## Planted OTA fault slowed CI
With the OTA's inputs exchanged (the planted fault `ota_inputs_exchanged`), the polarity bench's
1.5 ms transients ran for more than 12 minutes a corner on the fast-output loop, where they had
taken about 30 s, so the fault's reruns alone took longer than the whole of the other rows. The
fault now names row `function_tt`: the code sweep at tt reads 83 bad codes with NODE near VSS in
about 20 s. The polarity row still runs on the design in every CI run.

## Nanoamp main loop: limit cycle with the boost on
With the ladder extracted, codebias_na held a limit cycle after a 10 us supply ramp at code 64:
NODE swung 0.06 to 0.32 V at ss_cold (261 mV peak to peak) and 0.06 to 0.34 V at fs_cold, at 2.1
and 2.2 MHz, and OUT0 swung 44 to 71 nA around 55 nA. In every period the boost comparator's boost
side (cz) switched fully between VSS and 0.68 V, while the clamp never passed more than 1 pA and
NGATE moved only 30 mV. The cycle stayed with the VGN OTA on a fixed 55 nA tail, and it died with
the boost's mirror cut or with the sink's load (55 kohm and 11 pF) added on NGATE, so the boost
sustains it and the variant's bare NGATE lets it. The main loop's own margin at code 64 was 129
degrees, but its gain stayed near 0 dB from 0.3 to 1 MHz: above Cc and Rz's corner only Rz joins
NODE to NGATE, and M0's gm, Rz and the two nodes' capacitances form a ring near 1 MHz with a Q of
about 4. With 0.3, 1 and 2 uA added to the OTA's tail, as the boost adds up to 1.8 uA, the margin
at code 64 fell to 9, -14 and -21 degrees. The boost therefore made the loop unstable whenever NODE
rang above its threshold, NODE fell far below VREF, and the unboosted loop's recovery overshot past
the threshold again. In codebias the filtered mirror gates damp that ring, yet the same test gives
43, 9 and -1 degrees at code 64 and ss_cold, so it has little to spare either.

The variant now has a second Miller branch, 1 pF in series with 50 kohm, beside Cc and Rz. Above
the ring it keeps NODE and NGATE joined through about 50 kohm, ten times M0's 1/gm at full scale,
so the margin with 1 uA added is at least 39 degrees from code 8 up at every corner (87 degrees and
more at codes 64 and 127), and the unboosted margin is 76 to 111 degrees. At codes 1 and 2 no
practical compensation holds the loop with the boost on, since the boosted OTA's gm then exceeds
M0's. Start-up runs at codes 2 to 127 at ss_cold and fs_cold, and at four codes at the other
corners, now end with NODE under 1 mV peak to peak. Rows `mainloop_na_code*` and `mainloop_na_sign`
hold the loop's own margins (`benches/mainloop_na.sp`), and the start-up and step benches print
NODE's and OUT0's peak to peak over their last 20 us with a 10 ns maximum step.

The steps from code 0 or 1 to 127 overshot by 34 and 35% at ss_cold. Part of it was the same cycle,
which ran for about 6 us after the step, and the rest came from VGN: the OTA's CBOOST output feeds
CTAIL, which the VGN loop multiplies by eight, so its tail rose about tenfold while NODE was high,
and VGN overshot its level by 80 mV. The variant now ties the core's CBOOST to VDD (a port of `codebias_core`,
which codebias joins to CTAIL), and the overshoot is 1.5 and 1.6% at ss_cold. The new step bench then showed
the step from 0 to 1 overshooting by 74%: at code 0 each output unit's drain fell to SN, and its
cascode pulled it back up by 0.15 V from the pin. Each output unit's drain is now joined to a VDD
unit's drain at code 0, which removes the overshoot. The switch's junction adds about 7 pA to each
output at 125 C, and the off cascode, whose source now sits higher, leaks 23 pA less at code 0.

A step down to code 0 or 1 pulls NODE to VSS, and NODE then climbs back on one LSB of ladder
current while the OTA slews through the Miller capacitors on its 55 nA tail. It is back within
1 mV of its level 32 to 52 us after the edge over the five corners (48 us at ss_cold), while OUT0
settles within 0.25 LSB in 13 us at ss_cold. The step bench therefore runs those two steps 80 us past the edge, so their last 20 us judge
the settled state. A boost for NODE below VREF in the OTA would shorten this.

## Start-up, steps and loops at the cross corners
The start-up and step benches now read NODE and OUT0 peak to peak over the last 20 us of every run
at 10 ns steps, and the start-up bench ramps the supply at codes 1, 64 and 127. These failures were
met on the way (`signoff sim signoff/codebias.toml startup step loop --corner
tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0 -j 2`).

- At 10 ns steps the code-1 ramp's first rise through 90% came 6 us after the ramp's start, where
  the switches' charge carries OUT0 through 90% for about 0.1 us while the supply still ramps. The
  output itself came up at 17.7 us at sf_cold, and the 50 ns bench had read 6.0 us there too. The
  bench now takes the last rise, and `tools/plots.py` does the same.
- At code 127 and sf_cold the outputs reached 90% 18.4 us after the ramp's start, though NGATE was
  at its level by 14 us. The cascode-bias OTA slewed VCASC (4 to 5 pF) on its 55 nA tail, so when
  the main OTA's boost, which also feeds that tail, ended at 15.5 us, VCASC was at 0.62 V of its
  0.82 V and rose on at 14 mV/us. With VCASC forced to its level in a plain copy of the deck (not
  kept) the outputs came up at 13.2 us. The OTA now runs on twice its tail through a local mirror:
  13.6 us at sf_cold, and at most 13.7 us at codes 64 and 127 at the five corners. Its load is
  twice as wide, because with the old 4 um load the load's diode sat higher at twice the current,
  the mirror drains rose 0.2 mV and INL without mismatch at tt, 1.98 V went from 0.140 to 0.142
  LSB. With the 8 um load the drains sit within 0.07 mV of their old level and INL without
  mismatch within 0.002 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/codebias.toml sweep
  supply polarity --corner tt,ss_cold,ff_hot --samples 0 -j 2`, and the sweep `--at vdd=1.98`).
  The cascode loop now crosses at 50 to 70 kHz, with 70 to 73 degrees at code 1 (80 to 82 before),
  and the output-node loop gained up to 1.2 degrees at code 1. The 0 to 127 step settles in 9.7 us
  at fs_cold against 8.4 us before (9.4 us at sf_cold before, 8.7 us now), which is still the main
  loop's slow NODE tail after the clamp, copied by the mirror drains.
- A tail boost of the cascode-bias OTA, driven by a comparator on SENSE and NODE, was tried first
  in plain copies of the decks (not kept). It brought full scale up in 13.7 to 14.8 us at sf_cold,
  but VCASC then followed NODE's excursion above VREF while the clamp holds it. With the rise
  boosted alone, VCASC came back down at the bare tail's rate and OUT0 still moved up to 0.38 LSB
  over the last 20 us of a 60 us run; boosted both ways, the 0 to 127 step settled in 10.4 to 15.4
  us at sf_cold, or with a faster fall than rise in up to 10.9 us at fs_cold. The comparator's
  copies on NODE and SENSE also took 1.2 to 2.1 degrees off the output-node loop at code 1, ff_hot.
- At ss_cold the zero-current run of the bench as it stood read no zero_exit: its held operating
  point failed (gmin and source stepping), and ngspice fell back to a transient one that dropped the
  .ic, so the run started from the running reference. The bench now checks that RTOP starts at 0.
  With the OTA on its plain tail, that run also read 2.7 mV at NODE and 0.16 LSB at OUT0 over 30 to
  50 us at ss_cold, where the outputs were still settling.
- At 10 ns steps the runs of the old lengths (600 us at code 64) would have taken minutes. The ramp
  runs now last 60 us and the zero-current run 50 us, and both benches use KLU, which gives the
  same figures to the digits printed and takes about 15% less time. Run two at a time, the start-up
  bench takes 58 to 59 s a corner against 57 to 70 s before, the step bench 100 to 102 s against 85
  to 94 s. A first cut saved the reference's device current ahead of its loop of runs and read it
  as 0, because each `reset` drops it; the bench saves after each reset, as the supply bench does.

The outputs at code 1 reach 90% 17.5 us after the ramp's start at sf_cold (16.3 and 16.1 us at
fs_cold and ss_cold). NGATE sets that time: from 10 to 18 us NODE hovers at the boost comparator's
threshold, the boost turns on and off, and NGATE rises in steps of 20 to 40 mV. That lies in
`codebias_ota` and was not changed here.

## Steps down to low codes
The step matrix (`benches/step_matrix_a.sp` to `_d.sp`, every step between codes 0, 1, 16, 112 and
127) found the steps down slow with the up-slew boost alone. In plain ngspice copies of the decks
with 40 us a step (not kept), 127 to 1 and 112 to 1 were not within 0.25 LSB after 40 us at four of
the five corners, 16 to 1 took 9 to 12 us (over 40 us at fs_cold), and 127 to 16 and 112 to 16 took
up to 11.6 us. A step down leaves M0 sinking the old code's current, so NODE falls to about 0 V
within 50 ns, and NGATE can only fall as fast as Cc is discharged. Moving NGATE from its code-127
level to its code-1 level takes about 2 pC through Cc into NODE, and the ladder's single LSB at code
1 needs more than 10 us to supply it, while the OTA slews NGATE on its 55 nA tail.

A mirror image of the up side was tried first: a second comparator pair for NODE below VREF, adding
three times its excess to the OTA's tail at n U_T ln 4 and pulling NODE up from VDD at n U_T ln 12.
The 127 to 1 step then took 5.6 us at tt but 10 to 15 us at the other corners, and 16 to 1 and 112
to 1 took 7 to 16 us. The boost's own Miller current held NODE below VREF, so the boost stayed on
until NGATE was far below its code-1 level, and NODE then overshot into the up clamp. A pull-up from
VDD near VREF lifted NGATE with NODE through Cc and set the two sides ringing.

The OTA now has a pass device from OUT to CLAMP (NGATE to NODE), 40 times the excess of a second
comparator pair that turns on once INP is n U_T ln(8/3) below INN. The pass moves the charge of Cc
from NGATE straight to NODE, so it lowers NGATE and refills NODE in one path, and it cannot run
away. Its excess diode has its source on NODE, like the pass device, so the ratio holds at any NODE
level. The pair shares the comparator's tail, which is now 2.4 uA, so the up-side devices carry what
they did before once INP is well above INN. Steps down now settle within 5.2 us at every corner
(`signoff sim signoff/codebias.toml step_matrix_a --corner fs_cold --samples 0`).

With the pass turning on at 64 mV (a 4/1 um device on INP), NODE was held that far under VREF while
the OTA, fully steered, kept pulling NGATE down, and OUT0 fell 0.26 LSB under its code-1 current at
fs_cold (12.4 us). A 6/1 um device puts the threshold at 49 mV at tt and 41 mV at fs_cold, with 4 mV
sigma over 30 mismatch draws of the OTA alone at tt.

At 49 mV the pass locked with the up clamp into a limit cycle at code 16 at fs_cold: the clamp
pulled NODE 60 to 80 mV under VREF for about 0.1 us, the pass answered, and NODE swung by 0.33 V at
about 2 MHz with OUT0 at 5.5 LSB peak to peak. A 0.5 pF MIM capacitor on the pass device's gate
holds it off for about half a microsecond, so it no longer answers those dips.

The step matrix first ran 40 us a step and read NODE at 3 to 10 mV peak to peak over the last 20 us
after steps down to codes 0 and 1. That was no cycle but the loop's slow crossing at those codes,
which brings NODE back over about 30 us. Each step now runs 60 us, and NODE reads under 0.25 mV peak
to peak at every corner.

Steps up to code 16 still overshoot by 10.0 to 10.6% at ss_cold, sf_cold and fs_cold, against at
most 10% (the old OTA read 10.4 to 10.5% at ss_cold and fs_cold). The peak is set by the boost's
bursts while the up clamp releases NODE. The attempts are in
`doc/attempts/step-matrix-overshoot.md`.

With the new OTA the nanoamp variant's start-up at ss_cold and code 64 ends in a limit cycle at
about 2.1 MHz: NODE swings from 0.06 to 0.33 V and OUT0 by 30 nA peak to peak, and `signoff sim
signoff/codebias_na.toml startup_na --corner ss_cold --samples 0` reports that the outputs did not
settle. The cycle is the up boost and clamp alone (cz reaches 0.68 V each period), while the pass
stays off, its gate under 0.15 V. The old OTA reaches the same cycle when the supply ramp takes 8 or
15 us in place of 10 us (plain ngspice copies of the bench, not kept), so the cycle sits beside the
stable state in the variant and the new OTA only changes where the 10 us ramp lands. codebias itself
settles after the ramp at ss_cold and fs_cold, with NODE flat to 0.1 nV over the last 20 us.

The planted fault `ota_inputs_exchanged` is no longer caught by `function_tt` with the new OTA. With
the old OTA the faulty loop sat with NODE near VSS and the tt sweep read 83 bad codes. Now the pass
lifts NODE out of that state, the faulty loop ends in a cycle under the up clamp (NODE 0.26 to
0.55 V, NGATE near VSS), and the sweep finds no code settled and writes no points, so the row is
not measured (`signoff sim signoff/codebias.toml sweep --corner tt --samples 0` on a copy with the
patch applied). The loop and ota benches give no value on that copy either, and the polarity bench
took over 9 minutes for half of its tt runs. The fault needs a row that measures the new symptom.

## Planted OTA faults on the new loop
The OTA bench now prints the OTA's polarity on its own (`dc_sign`, +1 where NGATE rises with INP),
and row `ota_sign` holds it at +1. The fault `ota_inputs_exchanged` aims there: on a copy with the
patch applied the bench reads -1 at tt, ss_cold and ff_hot (`signoff sim signoff/codebias.toml ota
--corner tt,ss_cold,ff_hot --samples 0`), where the sweep, the loop bench and the polarity bench
measure nothing or take minutes.

The fault `ota_boost_unconnected` aims at `step_settle_code0`, which now runs at five corners. With
the fault applied the step from 0 to 127 settles in 17.4 us at tt, 14.0 us at ss_cold, 23.2 us at
ff_hot and 13.6 us at fs_cold, against 10 us. At sf_cold the step bench's operating point fails
with the fault, ngspice starts the transient from a state far from regulation, the run's LSB comes
out near zero and the 63 to 64 step is not measured, so that run is void and the row gives no value
there, which signoff does not count as a catch (the CI run of 517f9b9, and `signoff run
signoff/codebias.toml --only faults`). The fault stays listed in `signoff/pending` until the step
bench starts each run from a regulated state that it checks.
