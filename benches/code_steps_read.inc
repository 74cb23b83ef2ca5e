* read-out of a quasi-static code sweep (benches/code_steps.inc), shared by the sweep benches
* Include it in the control block after the tran and linearize, once the bench has set the
* half-second vectors a0 to a3 (outputs), am0 (M0, or the branch), atop, anode, aref, agate and
* amd1 to amd4 (the output path's drains). It writes sweep_points.txt as tools/linearity.py reads it.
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
