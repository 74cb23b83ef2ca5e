codebias step_matrix_a: code steps 127 to 1, 1 to 16, 16 to 1, 1 to 112 and 112 to 1

* codes, each held 60 us from 10 us on (benches/step_matrix.inc)
.param s0=127 s1=1 s2=16 s3=1 s4=112 s5=1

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
