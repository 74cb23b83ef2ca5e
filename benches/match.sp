codebias match: the four outputs at code 64

* supply
vdd VDD 0 {vdd}

* code 64 through 1 kohm sources
vhigh ch 0 {vdd}
rc0 0 C0 1k
rc1 0 C1 1k
rc2 0 C2 1k
rc3 0 C3 1k
rc4 0 C4 1k
rc5 0 C5 1k
rc6 ch C6 1k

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
save i(vo0) i(vo1) i(vo2) i(vo3)
echo "match: code 64, four outputs"
op
let i0 = -i(vo0)
let i1 = -i(vo1)
let i2 = -i(vo2)
let i3 = -i(vo3)
let mean = (i0 + i1 + i2 + i3)/4

* difference of each pair, in percent of the mean
let mismatch_pct = 100*(i0 - i3)/mean
let mismatch_01_pct = 100*(i0 - i1)/mean
let mismatch_02_pct = 100*(i0 - i2)/mean
let mismatch_12_pct = 100*(i1 - i2)/mean
let mismatch_13_pct = 100*(i1 - i3)/mean
let mismatch_23_pct = 100*(i2 - i3)/mean
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_01_pct = $&mismatch_01_pct"
echo "mismatch_02_pct = $&mismatch_02_pct"
echo "mismatch_12_pct = $&mismatch_12_pct"
echo "mismatch_13_pct = $&mismatch_13_pct"
echo "mismatch_23_pct = $&mismatch_23_pct"
.endc
.end
