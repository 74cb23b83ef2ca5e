codebias model_step: the whole generator stepped from code 0 to 64, OUT0 written for the model's tau

* supply
vdd VDD 0 {vdd}

* code pins: 1 kohm sources, C6 rises in 2 ns at 10 us
vlow cs 0 0
vc6 cs6 0 pwl(0 0 10u 0 10.002u {vdd})
rc0 cs C0 1k
rc1 cs C1 1k
rc2 cs C2 1k
rc3 cs C3 1k
rc4 cs C4 1k
rc5 cs C5 1k
rc6 cs6 C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* gear integration, since the trapezoidal rule rings on the held outputs' currents
.options method=gear

.control
set num_threads=1
set wr_singlescale
save i(vo0)
echo "model_step: code 0 to 64 at 10 us"
tran 50n 600u 0 200n
let iout = -i(vo0)
wrdata model_step_out0.txt iout
echo "model_step: done"
.endc
.end
