codebias model_generator: the whole generator at codes 0 and 127, then OUT0 swept at code 127

* supply
vdd VDD 0 {vdd}

* code pins from 1 kohm sources, all low for code 0
vcode cs 0 0
rc0 cs C0 1k
rc1 cs C1 1k
rc2 cs C2 1k
rc3 cs C3 1k
rc4 cs C4 1k
rc5 cs C5 1k
rc6 cs C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

.control
set num_threads=1
set wr_singlescale
let vhi = @vdd[dc]

* code 0
echo "model_generator: code 0"
op
let i_code0 = -(i(vo0) + i(vo1) + i(vo2) + i(vo3))/4
let idd_code0 = -i(vdd)

* code 127
echo "model_generator: code 127"
alter vcode dc = vhi
op
let i_code127 = -(i(vo0) + i(vo1) + i(vo2) + i(vo3))/4
let idd_code127 = -i(vdd)
* code 0 lies in the first operating point's plot, op1
wrdata model_points.txt op1.i_code0 op1.idd_code0 i_code127 idd_code127

* OUT0 from 0.5 to 1.2 V
echo "model_generator: OUT0 from 0.5 to 1.2 V at code 127"
dc vo0 0.5 1.2 0.05
let vout = v(OUT0)
let iout = -i(vo0)
wrdata model_compliance.txt vout iout
echo "model_generator: done"
.endc
.end

