* run and read-out of the step-matrix decks, shared by benches/step_matrix_*.sp
* Include it in the control block. It runs the deck's five steps in one transient (benches/
* step_matrix.inc sets the codes and the timing) and prints each step's settling and overshoot,
* then the worst settling, overshoot and peak-to-peak figures.
save i(vo0) v(xdut.node) v(xdut.vref)

* time step held at 10 ns or less
* A cycle faster than the time step would be damped away by Gear, so the peak-to-peak figures
* only count with steps that resolve 10 MHz.
let tstop = tpre + 5*tseg
tran 10n $&tstop 0 10n
let iout = -i(vo0)
let vnode = v(xdut.node)
compose codes values s0 s1 s2 s3 s4 s5
let failed = 0

* settled current and VREF at each code
* The first code is read over the last 5 us of its hold at the operating point, every later code
* over the last 20 us of its step.
let final = vector(6)
let vref_final = vector(6)
let j = 0
while j < 6
  let t2 = tpre + j*tseg
  let t1 = t2 - 20u
  if j = 0
    let t1 = t2 - 5u
  end
  let fin = -1
  let vfin = -1
  meas tran fin avg iout from=$&t1 to=$&t2
  meas tran vfin avg v(xdut.vref) from=$&t1 to=$&t2
  if fin < -0.5 or vfin < 0
    echo "ERROR step_matrix: no settled current read at code index $&j"
    let failed = 1
  end
  let final[j] = fin
  let vref_final[j] = vfin
  let j = j + 1
end

* LSB from the first code 127
let lsb = 0
let j = 0
while j < 6
  if codes[j] = 127 and lsb = 0
    let lsb = final[j]/127
  end
  let j = j + 1
end
if lsb <= 0
  echo "ERROR step_matrix: no code 127 in the deck, so no LSB"
  let failed = 1
  let lsb = 1
end
let band = 0.25*lsb
echo "step_matrix: one LSB is $&lsb A"

let settle_worst = 0
let overshoot_worst = 0
let node_pp_worst = 0
let out_pp_worst = 0
let j = 1
while j < 6
  let cf = codes[j-1]
  let ct = codes[j]
  let before = final[j-1]
  let after = final[j]
  let swing = after - before
  let te = tpre + (j-1)*tseg
  let tend = te + tseg
  let twin = tend - 20u
  let tlate = te + 5u
  let tq = te + 2n

  * end of the switches' charge glitch, as in benches/step.sp
  * The glitch ends where NODE last comes back within 5 mV of VREF in the first 5 us. A step from
  * or to code 0, or one that leaves NODE away from VREF for longer, is read from 0.5 us.
  let node_err = abs(vnode - vref_final[j])
  let node_err_late = 1
  meas tran node_err_late find node_err at=$&tlate
  let tglitch = te + 0.5u
  let tback = tglitch
  meas tran tback when node_err=5m cross=LAST from=$&tq to=$&tlate
  if node_err_late < 0.005 and cf > 0 and ct > 0
    let tglitch = tback
  end
  let peak = -1
  let dip = 1
  meas tran peak max iout from=$&tglitch to=$&tend
  meas tran dip min iout from=$&tglitch to=$&tend

  * settling within 0.25 LSB of the final current
  let err = abs(iout - after)
  let tset = -1
  let err_late = -1
  meas tran tset when err=band cross=LAST from=$&te to=$&tend
  meas tran err_late max err from=$&twin to=$&tend

  * peak to peak over the last 20 us
  let node_pp = -1
  let out_pp = -1
  meas tran node_pp pp vnode from=$&twin to=$&tend
  meas tran out_pp pp iout from=$&twin to=$&tend

  if tset < te or err_late < 0 or peak < 0 or dip > 0.5 or node_pp < 0 or out_pp < 0 or abs(swing) < 0.5*lsb
    echo "ERROR step_matrix: step $&cf to $&ct not measured"
    let failed = 1
  else
    let settle_us = (tset - te)*1e6
    if err_late > band
      echo "step_matrix: step $&cf to $&ct not within 0.25 LSB over its last 20 us, its settling read as the whole step"
      let settle_us = tseg*1e6
    end
    if swing > 0
      let overshoot = 100*(peak - after)/swing
    else
      let overshoot = 100*(after - dip)/(-swing)
    end
    let node_pp_mv = node_pp*1e3
    let out_pp_lsb = out_pp/lsb
    let swing_lsb = swing/lsb
    echo "step_matrix: step $&cf to $&ct, $&swing_lsb LSB, NODE $&node_pp_mv mV and OUT0 $&out_pp_lsb LSB peak to peak"
    echo "settle_{$&cf}_{$&ct}_us = $&settle_us"
    echo "overshoot_{$&cf}_{$&ct}_pct = $&overshoot"
    if settle_us > settle_worst
      let settle_worst = settle_us
    end
    if overshoot > overshoot_worst
      let overshoot_worst = overshoot
    end
    if node_pp_mv > node_pp_worst
      let node_pp_worst = node_pp_mv
    end
    if out_pp_lsb > out_pp_worst
      let out_pp_worst = out_pp_lsb
    end
  end
  let j = j + 1
end

* worst of the deck's steps
if failed = 0
  echo "settle_us = $&settle_worst"
  echo "overshoot_pct = $&overshoot_worst"
  echo "node_pp_mv = $&node_pp_worst"
  echo "out_pp_lsb = $&out_pp_worst"
else
  echo "ERROR step_matrix: a step was not measured, so no worst figures"
end
