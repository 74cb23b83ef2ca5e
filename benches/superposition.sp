codebias superposition: one ladder unit against the pseudo-resistor sum I(1.0->0) = I(1.0->0.5) + I(0.5->0),
* and the unit's source-end overdrive at a copy's 2.5 uA

* ladder unit, gate at 0 V and well at the supply
* Keep these equal to the unit in cells/codebias_ladder.spice.
.param unit_w = 10 unit_l = 20
.param unit_area = {unit_w*0.29} unit_perimeter = {2*(unit_w+0.29)} unit_squares = {0.29/unit_w}

vwell WELL 0 {vdd}
vhigh HIGH 0 1.0
vmid MID 0 0.5
vfull FULL_DRAIN 0 0
vupper UPPER_DRAIN 0 0.5
vlower LOWER_DRAIN 0 0

* 1.0 V to 0 V, 1.0 V to 0.5 V and 0.5 V to 0 V
xfull FULL_DRAIN 0 HIGH WELL sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l}
+ ad={unit_area} as={unit_area} pd={unit_perimeter} ps={unit_perimeter} nrd={unit_squares} nrs={unit_squares}
xupper UPPER_DRAIN 0 HIGH WELL sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l}
+ ad={unit_area} as={unit_area} pd={unit_perimeter} ps={unit_perimeter} nrd={unit_squares} nrs={unit_squares}
xlower LOWER_DRAIN 0 MID WELL sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l}
+ ad={unit_area} as={unit_area} pd={unit_perimeter} ps={unit_perimeter} nrd={unit_squares} nrs={unit_squares}

* overdrive: 2.5 uA (a copy's full-scale share of TOP) into the source, drain at 0 V
iod 0 OD_SOURCE 2.5u
xod 0 0 OD_SOURCE WELL sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l}
+ ad={unit_area} as={unit_area} pd={unit_perimeter} ps={unit_perimeter} nrd={unit_squares} nrs={unit_squares}

.control
set num_threads=1
echo "superposition: one unit, three operating points"
op
let full = i(vfull)
let upper = i(vupper)
let lower = i(vlower)
echo "superposition: I(1.0->0) $&full A, I(1.0->0.5) $&upper A, I(0.5->0) $&lower A"
let error_pct = 100*(full - upper - lower)/full
echo "error_pct = $&error_pct"
let overdrive_v = v(OD_SOURCE) - abs(@m.xod.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "overdrive_v = $&overdrive_v"
.endc
.end
