codebias_na pinch: split drains against the units' pinch-off at codes 127 and 1

* supply
vdd VDD 0 {vdd}

* code 127 until 3 s, then code 1, each pin from a 1 kohm source
vc0 cs0 0 {vdd}
vc1 cs1 0 pwl(0 {vdd} 3 {vdd} 3.0000001 0)
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs1 C2 1k
rc3 cs1 C3 1k
rc4 cs1 C4 1k
rc5 cs1 C5 1k
rc6 cs1 C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

* copy of one split unit, gate at the variant's VGN, drain at VDD, source ramped 0 to 1 V
* Keep its size equal to the split's unit. The gate's copy of VGN draws nothing from the variant.
* The source is ramped inside the transient, 2.5 mV a 5 ms step, with the variant held at each
* code: a .dc sweep would solve the whole variant cold at every point under signoff's hsa mode.
* tools/pinch_na.py takes the pinch-off as the source level where U_T g_ms / I of the copy is
* 0.74 (tools/pinch.py's ekv_pinch), and the margin as the lowest of the sixteen drains less it.
bgate GCOPY 0 v=v(xdut.vgn)
vsrc SCOPY 0 pwl(0 0 1 0 3 1 3.0000001 0 4 0 6 1)
xcopy VDD GCOPY SCOPY 0 sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833

* the run's temperature in kelvin, for U_T
btemp TK 0 v=temper+273.15
rtemp TK 0 1meg

.option method=gear maxord=2 trtol=50

.control
set num_threads=1
set wr_singlescale
save v(xdut.vgn) v(xdut.sn) v(SCOPY) i(vsrc) v(TK)
+ v(xdut.xsplit.d1) v(xdut.xsplit.d2) v(xdut.xsplit.d3) v(xdut.xsplit.d4)
+ v(xdut.xsplit.d5) v(xdut.xsplit.d6) v(xdut.xsplit.d7) v(xdut.xsplit.d8)
+ v(xdut.xsplit.d9) v(xdut.xsplit.d10) v(xdut.xsplit.d11) v(xdut.xsplit.d12)
+ v(xdut.xsplit.d13) v(xdut.xsplit.d14) v(xdut.xsplit.d15) v(xdut.xsplit.d16)
echo "pinch_na: code 127 for 3 s, then code 1 for 3 s, the copy's source ramped in each"
tran 5m 6 0 5m
linearize

* the copy's source level and current through both ramps
let copy_v = v(SCOPY)
let copy_i = i(vsrc)
wrdata pinch_na_copy.txt copy_v copy_i

* levels at the start and the end of each ramp: code 127 at 1 and 3 s, code 1 at 4 and 6 s
let picks = vector(4)
let picks[0] = 200
let picks[1] = 600
let picks[2] = 800
let picks[3] = 1200
let vgn = vector(4)
let sn = vector(4)
let temp_k = vector(4)
let dmin = vector(4)
let dmax = vector(4)
let k = 0
while k < 4
  let j = picks[k]
  let vgn[k] = v(xdut.vgn)[j]
  let sn[k] = v(xdut.sn)[j]
  let temp_k[k] = v(TK)[j]
  let drains = vector(16)
  let drains[0] = v(xdut.xsplit.d1)[j]
  let drains[1] = v(xdut.xsplit.d2)[j]
  let drains[2] = v(xdut.xsplit.d3)[j]
  let drains[3] = v(xdut.xsplit.d4)[j]
  let drains[4] = v(xdut.xsplit.d5)[j]
  let drains[5] = v(xdut.xsplit.d6)[j]
  let drains[6] = v(xdut.xsplit.d7)[j]
  let drains[7] = v(xdut.xsplit.d8)[j]
  let drains[8] = v(xdut.xsplit.d9)[j]
  let drains[9] = v(xdut.xsplit.d10)[j]
  let drains[10] = v(xdut.xsplit.d11)[j]
  let drains[11] = v(xdut.xsplit.d12)[j]
  let drains[12] = v(xdut.xsplit.d13)[j]
  let drains[13] = v(xdut.xsplit.d14)[j]
  let drains[14] = v(xdut.xsplit.d15)[j]
  let drains[15] = v(xdut.xsplit.d16)[j]
  let dmin[k] = vecmin(drains)
  let dmax[k] = vecmax(drains)
  let k = k + 1
end
setscale picks
wrdata pinch_na_levels.txt vgn sn dmin dmax temp_k

echo "pinch_na: levels and ramps written"
.endc
.end
