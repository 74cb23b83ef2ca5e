codebias step_matrix_c: code steps 127 to 112, 112 to 127, 127 to 0, 0 to 1 and 1 to 0

* codes, each held 60 us from 10 us on (benches/step_matrix.inc)
.param s0=127 s1=112 s2=127 s3=0 s4=1 s5=0

* supply
vdd VDD 0 {vdd}

* code pins
.include $ROOT/benches/step_matrix.inc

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
.include $ROOT/benches/step_matrix_read.inc
.endc
.end
