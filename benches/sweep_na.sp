codebias_na sweep: the whole nanoamp variant, all 128 codes, one quasi-static transient through the codes

* supply
vdd VDD 0 {vdd}

* code pins stepped through every code, one a second (benches/code_steps.inc)
.include $ROOT/benches/code_steps.inc

* outputs held at 0.85 V, as the next stage's input would hold them
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

.control
set num_threads=1
set wr_singlescale
* The branch and the units are schematic devices, so the branch's current is read at the device.
* The columns are the generator sweep's, so tools/linearity.py reads them: the M0 column holds the
* branch, so the ratio figures are an output's share of the branch (a sixteenth), and the mirror
* drain columns hold the output units' drains.
save i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.top) v(xdut.node) v(xdut.vref) v(xdut.ngate)
+ v(xdut.xsplit.d1) v(xdut.xsplit.d2) v(xdut.xsplit.d3) v(xdut.xsplit.d4)
+ @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id] v(xdut.sn) v(xdut.vgn)
echo "sweep: 128 codes, each held 1 s"
tran 0.5 128 0 0.5
linearize
* the half-second grid: code k ends at 2k+2 and is halfway through its hold at 2k+1
let a0 = -i(vo0)
let a1 = -i(vo1)
let a2 = -i(vo2)
let a3 = -i(vo3)
let am0 = @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id]
let atop = v(xdut.top)
let anode = v(xdut.node)
let aref = v(xdut.vref)
let agate = v(xdut.ngate)
let amd1 = v(xdut.xsplit.d1)
let amd2 = v(xdut.xsplit.d2)
let amd3 = v(xdut.xsplit.d3)
let amd4 = v(xdut.xsplit.d4)
let code = vector(128)
let i0 = vector(128)
let i1 = vector(128)
let i2 = vector(128)
let i3 = vector(128)
let im0 = vector(128)
let vtop = vector(128)
let vnode = vector(128)
let vref = vector(128)
let vgate = vector(128)
let md1 = vector(128)
let md2 = vector(128)
let md3 = vector(128)
let md4 = vector(128)
let h0 = vector(128)
let hm0 = vector(128)
let k = 0
while k < 128
  let code[k] = k
  let i0[k] = a0[2*k+2]
  let i1[k] = a1[2*k+2]
  let i2[k] = a2[2*k+2]
  let i3[k] = a3[2*k+2]
  let im0[k] = am0[2*k+2]
  let vtop[k] = atop[2*k+2]
  let vnode[k] = anode[2*k+2]
  let vref[k] = aref[2*k+2]
  let vgate[k] = agate[2*k+2]
  let md1[k] = amd1[2*k+2]
  let md2[k] = amd2[2*k+2]
  let md3[k] = amd3[2*k+2]
  let md4[k] = amd4[2*k+2]
  let h0[k] = a0[2*k+1]
  let hm0[k] = am0[2*k+1]
  let k = k + 1
end
setscale code
* Each code's OUT0 and M0 currents halfway through the hold and at its end must agree to 1e-5 of
* full scale (0.001 LSB); otherwise no points are written and the sweep fails.
let settle = maximum(abs(i0 - h0)) + maximum(abs(im0 - hm0))
let settle_rel = settle / maximum(abs(i0))
echo "sweep: largest change over the second half of a hold, in full scale:" $&settle_rel
if settle_rel > 1e-5
  echo "sweep: not settled at the end of each hold, no points written"
else
  wrdata sweep_points.txt code i0 i1 i2 i3 im0 vtop vnode vref vgate md1 md2 md3 md4
end
echo "sweep: codes 0 to 127 done"
.endc
.end
