codebias sink_match: the sink alone at code 64, four outputs

* supply
vdd VDD 0 {vdd}

* code 64 feed: half of full scale at tt from a bench source
inode VDD NODE 10u

* NODE held at 0.18 V by an ideal amplifier on NGATE
vlevel LEVEL 0 0.18
egate NGATE 0 NODE LEVEL 1e4

* VCASC from an ideal amplifier that holds the replica's drain at NODE
ecasc VCASC 0 NODE RDRAIN 1e4

* outputs on: ZERO low, ZEROB high
vzero ZERO 0 0
vzerob ZEROB 0 {vdd}

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

* replica cascode's drain near 1 V, as the generator's diode puts it
vrcd RCD 0 1.0

xsink NODE NGATE VCASC ZERO ZEROB RDRAIN RCD VDD 0 OUT0 OUT1 OUT2 OUT3 codebias_sink

.control
set num_threads=1
save v(NODE) v(NGATE) v(VCASC) v(RDRAIN) i(vo0) i(vo1) i(vo2) i(vo3)
echo "sink_match: code 64, four outputs"
op
let i0 = -i(vo0)
let i1 = -i(vo1)
let i2 = -i(vo2)
let i3 = -i(vo3)
let mean = (i0 + i1 + i2 + i3)/4
let vnode = v(NODE)
let vcasc = v(VCASC)
let rdrain_error = v(RDRAIN) - v(NODE)
let out_mean_ua = 1e6*mean
echo "node_v = $&vnode"
echo "vcasc_v = $&vcasc"
echo "rdrain_error_v = $&rdrain_error"
echo "out_mean_ua = $&out_mean_ua"

* difference of each pair, in percent of the mean
let mismatch_01_pct = 100*(i0 - i1)/mean
let mismatch_02_pct = 100*(i0 - i2)/mean
let mismatch_03_pct = 100*(i0 - i3)/mean
let mismatch_12_pct = 100*(i1 - i2)/mean
let mismatch_13_pct = 100*(i1 - i3)/mean
let mismatch_23_pct = 100*(i2 - i3)/mean
echo "mismatch_01_pct = $&mismatch_01_pct"
echo "mismatch_02_pct = $&mismatch_02_pct"
echo "mismatch_03_pct = $&mismatch_03_pct"
echo "mismatch_12_pct = $&mismatch_12_pct"
echo "mismatch_13_pct = $&mismatch_13_pct"
echo "mismatch_23_pct = $&mismatch_23_pct"
.endc
.end
