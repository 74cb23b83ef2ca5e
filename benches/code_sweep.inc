* swept code pins, for the ladder bench and the model's sweeps
* Each pin comes from a 1 kohm source. One DC sweep of CODE from 0 to 127 steps the seven pins
* through every code; (CODE + 0.5)/2^k rounds the swept level before the bit is taken. Under
* signoff's HSPICE-compatible mode each point of a .dc sweep is solved from the initial junction
* guesses, not from the last point, which the ladder alone and the models take in their stride.
* The whole generator's sweeps step the code in a transient instead (benches/code_steps.inc).
vcode CODE 0 0
bc0 cs0 0 v = v(VDD)*(floor((v(CODE)+0.5)/1)-2*floor((v(CODE)+0.5)/2))
bc1 cs1 0 v = v(VDD)*(floor((v(CODE)+0.5)/2)-2*floor((v(CODE)+0.5)/4))
bc2 cs2 0 v = v(VDD)*(floor((v(CODE)+0.5)/4)-2*floor((v(CODE)+0.5)/8))
bc3 cs3 0 v = v(VDD)*(floor((v(CODE)+0.5)/8)-2*floor((v(CODE)+0.5)/16))
bc4 cs4 0 v = v(VDD)*(floor((v(CODE)+0.5)/16)-2*floor((v(CODE)+0.5)/32))
bc5 cs5 0 v = v(VDD)*(floor((v(CODE)+0.5)/32)-2*floor((v(CODE)+0.5)/64))
bc6 cs6 0 v = v(VDD)*(floor((v(CODE)+0.5)/64)-2*floor((v(CODE)+0.5)/128))
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k
