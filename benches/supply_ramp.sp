codebias supply_ramp: outputs against a slow supply ramp, code 64, for the model's supply window

* supply: 0 V for 1 ms, up to vdd in 16.2 ms, then held
* Run it at vdd = 1.62 V for the model's window, so that the ramp is 0.1 V/ms and the held current is
* the one at the lowest supply. The outputs lag the supply by about 150 us, 15 mV of the ramp.
vdd VDD 0 pwl(0 0 1m 0 17.2m {vdd} 17.7m {vdd})

* code 64, C6 tied to the supply through 1 kohm like the other pins to VSS
rc0 0 C0 1k
rc1 0 C1 1k
rc2 0 C2 1k
rc3 0 C3 1k
rc4 0 C4 1k
rc5 0 C5 1k
rc6 VDD C6 1k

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
save v(VDD) i(vo0)
echo "supply_ramp: 0 V to vdd in 16.2 ms, code 64"
tran 1u 17.7m 0 5u
let vsupply = v(VDD)
let iout = -i(vo0)
wrdata supply_ramp_out0.txt vsupply iout
echo "supply_ramp: done"
.endc
.end
