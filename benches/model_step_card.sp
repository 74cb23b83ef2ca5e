codebias model_step_card: the Verilog-A model stepped from code 0 to 64, as in benches/model_step.sp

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

* model card of this corner, written beside the deck
.include model_card.sp
ndut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_card

.options method=gear

.control
pre_osdi $ROOT/build/model/codebias.osdi
set num_threads=1
set wr_singlescale
save i(vo0)
echo "model_step_card: code 0 to 64 at 10 us"

* run past the transistors' 600 us
* At 600 us a tau of 54 us still leaves 0.001 LSB to go, which moves the final current that the
* settling is read against and reads 0.3 us short.
tran 50n 1.5m 0 200n
let iout = -i(vo0)
wrdata model_step_out0.txt iout
echo "model_step_card: done"
.endc
.end
