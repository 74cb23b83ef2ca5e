codebias pinch: pinch-off of one arm unit, the ladder split against a forced NODE, and NODE's level

* supply
vdd VDD 0 {vdd}

* one arm unit at its own gate and well, drain at 0 V, source swept
* Keep its size equal to the ladder's unit.
vunit USRC 0 0
xunit 0 0 USRC VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* the run's temperature in kelvin, for U_T
btemp TK 0 v=temper+273.15
rtemp TK 0 1meg

* feed as in the generator
xref VDD 0 PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK codebias_mirror

* mirror's other branches loaded as the generator loads them
* ITAIL is reset below to the generator's own tail voltage at this corner.
xlev ILEVEL VREF 0 codebias_level
vtail ITAIL 0 1.0

* code pins at 64, each from a 1 kohm source
vc0 cs0 0 0
vc1 cs1 0 0
vc2 cs2 0 0
vc3 cs3 0 0
vc4 cs4 0 0
vc5 cs5 0 0
vc6 cs6 0 {vdd}
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k
xdrv VDD 0 C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D ZERO ZEROB codebias_drive

* ladder with DUMP and VG at VSS, well at VDD
xlad TOP NODE 0 0 VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder

* NODE forced through about 3.2 kohm
xrforce NODE FORCE 0 sky130_fd_pr__res_high_po w=0.69 l=6.9
vforce FORCE 0 0

* whole generator at code 64, for its regulated NODE
* Its own supply is switched off for the sweeps, where its loop would cost gmin stepping at
* every point.
vddut VDDUT 0 {vdd}
vd0 ds0 0 0
vd1 ds1 0 0
vd2 ds2 0 0
vd3 ds3 0 0
vd4 ds4 0 0
vd5 ds5 0 0
vd6 ds6 0 {vdd}
rd0 ds0 D0 1k
rd1 ds1 D1 1k
rd2 ds2 D2 1k
rd3 ds3 D3 1k
rd4 ds4 D4 1k
rd5 ds5 D5 1k
rd6 ds6 D6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85
.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDDUT 0 D0 D1 D2 D3 D4 D5 D6 OUT0 OUT1 OUT2 OUT3 codebias

* hold the tolerance under the 4e-4 of the code-64 current that 0.05 LSB is
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
save v(NODE) i(vforce) v(xdut.node) v(xdut.xcore.itail) i(vunit) v(TK)

* read the generator's operating point
echo "pinch: operating point of the whole generator, code 64"
op
let node_level = v(xdut.node)
let tail_level = v(xdut.xcore.itail)
let temp_k = v(TK)
wrdata pinch_op.txt node_level tail_level temp_k
alter vtail dc = tail_level
alter vddut dc = 0
alter vd6 dc = 0
echo "pinch: regulated NODE $&node_level V, tail held at $&tail_level V"

* sweep the lone unit's source for V_P
echo "pinch: arm unit, source swept 0 to 1 V with the drain at 0 V"
dc vunit 0 1 5m
let unit_i = -i(vunit)
wrdata pinch_unit.txt unit_i

* sweep the forcing source, from below 0 V so that NODE passes 0 V
echo "pinch: NODE swept through -0.1 to 0.6 V at code 64"
dc vforce -0.1 0.6 5m
let node64 = v(NODE)
let force64 = i(vforce)

* sweep again at code 127 for I_TOP, with no meter between mirror and ladder
echo "pinch: NODE swept again at code 127, for I_TOP"
alter vc0 dc = @vc6[dc]
alter vc1 dc = @vc6[dc]
alter vc2 dc = @vc6[dc]
alter vc3 dc = @vc6[dc]
alter vc4 dc = @vc6[dc]
alter vc5 dc = @vc6[dc]
set sweep64 = $curplot
dc vforce -0.1 0.6 5m
let node127 = v(NODE)
let top127 = i(vforce)*128/127
wrdata pinch_sweep.txt {$sweep64}.node64 {$sweep64}.force64 node127 top127
echo "pinch: sweeps written"
.endc
.end
