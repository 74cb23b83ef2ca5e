codebias model_sweep: the Verilog-A model through every code, outputs at 0.85 V

* supply
vdd VDD 0 {vdd}

* code pins swept through every code, as in the transistor sweep
.include $ROOT/benches/code_sweep.inc

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

* model card of this corner, written beside the deck
.include model_card.sp
ndut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_card

.control
pre_osdi $ROOT/build/model/codebias.osdi
set num_threads=1
set wr_singlescale
echo "model_sweep: 128 codes, one DC sweep"
dc vcode 0 127 1
let code = v(CODE)
let i0 = -i(vo0)
let i1 = -i(vo1)
let i2 = -i(vo2)
let i3 = -i(vo3)
let idd = -i(vdd)
wrdata model_sweep_points.txt code i0 i1 i2 i3 idd
echo "model_sweep: done"
.endc
.end
