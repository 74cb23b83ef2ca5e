codebias_na step_na: code steps of the output-node loop, settling and late ripple

.param cfrom=127 cto=0

* supply
vdd VDD 0 {vdd}

* code pins: 1 kohm sources with 2 ns edges at 4 us
vc0 cs0 0 pwl(0 {vdd*(floor(cfrom/1)-2*floor(cfrom/2))} 4u {vdd*(floor(cfrom/1)-2*floor(cfrom/2))} 4.002u {vdd*(floor(cto/1)-2*floor(cto/2))})
vc1 cs1 0 pwl(0 {vdd*(floor(cfrom/2)-2*floor(cfrom/4))} 4u {vdd*(floor(cfrom/2)-2*floor(cfrom/4))} 4.002u {vdd*(floor(cto/2)-2*floor(cto/4))})
vc2 cs2 0 pwl(0 {vdd*(floor(cfrom/4)-2*floor(cfrom/8))} 4u {vdd*(floor(cfrom/4)-2*floor(cfrom/8))} 4.002u {vdd*(floor(cto/4)-2*floor(cto/8))})
vc3 cs3 0 pwl(0 {vdd*(floor(cfrom/8)-2*floor(cfrom/16))} 4u {vdd*(floor(cfrom/8)-2*floor(cfrom/16))} 4.002u {vdd*(floor(cto/8)-2*floor(cto/16))})
vc4 cs4 0 pwl(0 {vdd*(floor(cfrom/16)-2*floor(cfrom/32))} 4u {vdd*(floor(cfrom/16)-2*floor(cfrom/32))} 4.002u {vdd*(floor(cto/16)-2*floor(cto/32))})
vc5 cs5 0 pwl(0 {vdd*(floor(cfrom/32)-2*floor(cfrom/64))} 4u {vdd*(floor(cfrom/32)-2*floor(cfrom/64))} 4.002u {vdd*(floor(cto/32)-2*floor(cto/64))})
vc6 cs6 0 pwl(0 {vdd*(floor(cfrom/64)-2*floor(cfrom/128))} 4u {vdd*(floor(cfrom/64)-2*floor(cfrom/128))} 4.002u {vdd*(floor(cto/64)-2*floor(cto/128))})
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

* gear integration, since the trapezoidal rule rings on the held outputs' currents
.options method=gear

.control
set num_threads=1

* each step and its run length after the edge
* In this order each final current at codes 127 and 1 is checked against its code's settled
* current, read at the start of an earlier run, and at codes 0 and 64 against its own late drift.
* The steps down from 127 to 0 and 1 run 80 us past the edge: NODE, pulled to VSS at the edge,
* climbs back on one LSB of ladder current and the OTA's slew through the Miller capacitors, and is
* back within 1 mV after up to 52 us (sf_cold).
compose froms values 127 1 0 0 127 63
compose tos values 0 127 1 127 1 64
compose spans values 80 40 40 40 80 40
let settled = vector(128)*0 - 1
let lsb = 0
let node_pp_worst = 0
let out_pp_worst = 0
let settle_worst = 0
let overshoot_worst = 0
let failed = 0
let run = 0
while run < 6
  let cf = froms[run]
  let ct = tos[run]
  let tend = 4u + spans[run]*1u
  echo "step_na: code $&cf to $&ct at 4 us, run to $&tend s"
  alterparam cfrom = $&cf
  alterparam cto = $&ct
  reset
  save i(vo0) v(xdut.node)

  * The run starts from the operating point at the first code, which is the settled state, so
  * 4 us ahead of the edge are enough to check it. The 10 ns maximum step resolves a 10 MHz ring.
  tran 10n $&tend 0 10n
  let iout = -i(vo0)

  * windows: the last 20 us for the ripple, the last 10 us for the final current
  let late = tend - 20u
  let last = tend - 10u
  let before = -1
  let node_pre_max = -1
  let node_pre_min = -1
  let after = -1
  let after_early = -1
  let node_max = -1
  let node_min = -1
  let out_max = -1
  let out_min = 1
  let peak = -1
  let dip = -1
  let tset = -1
  let charge = 0
  * Peak to peak is taken as max less min: a flat output at code 0 gives a pp of exactly zero,
  * which reads as a failed measure.
  meas tran before avg iout from=1u to=4u
  meas tran node_pre_max max v(xdut.node) from=1u to=4u
  meas tran node_pre_min min v(xdut.node) from=1u to=4u
  meas tran after avg iout from=$&last to=$&tend
  meas tran after_early avg iout from=$&late to=$&last
  meas tran node_max max v(xdut.node) from=$&late to=$&tend
  meas tran node_min min v(xdut.node) from=$&late to=$&tend
  meas tran out_max max iout from=$&late to=$&tend
  meas tran out_min min iout from=$&late to=$&tend
  let node_pre = node_pre_max - node_pre_min
  let node_pp = node_max - node_min
  let out_pp = out_max - out_min

  * LSB from the full-scale run, which goes first
  if run = 0
    let lsb = before/127
  end
  if node_pre_min > 0 and node_pre >= 0 and node_pre < 0.002
    let settled[cf] = before
  end

  * final current: its own code's settled current where a run started there, else the late drift
  let reference = after_early
  if settled[ct] >= 0
    let reference = settled[ct]
  end
  let final_ok = 0
  if after >= 0 and abs(after - reference) < 0.05*lsb
    let final_ok = 1
  end

  * overshoot from 0.2 us after the edge
  * The switches' charge kicks NODE and VGN at the edge, and OUT0 passes a spike of up to a few uA
  * for a few ns, which is printed apart as its charge.
  meas tran peak max iout from=4.2u to=$&tend
  meas tran dip min iout from=4.2u to=$&tend
  let deviation = iout - after
  meas tran charge integ deviation from=4u to=4.2u

  * NODE's return within 1 mV of its final level, printed for the record
  let node_final = -1
  let tnode = -1
  meas tran node_final avg v(xdut.node) from=$&last to=$&tend
  let node_err = abs(v(xdut.node) - node_final)
  meas tran tnode when node_err=1m cross=LAST from=4u to=$&tend

  * settling within 0.25 LSB of the final current
  let err = abs(iout - after)
  let band = 0.25*lsb
  meas tran tset when err=band cross=LAST from=4u to=$&tend
  let swing = after - before
  if lsb > 0 and settled[cf] >= 0 and final_ok and node_min > 0 and node_max >= node_min and out_max >= out_min and peak >= 0 and abs(swing) > 0.5*lsb and tset > 4u
    let settle_us = (tset - 4u)*1e6
    if swing > 0
      let over = 100*(peak - after)/swing
    else
      let over = 100*(after - dip)/(-swing)
    end
    let node_mv = node_pp*1e3
    let out_lsb = out_pp/lsb
    let glitch_fc = charge*1e15
    echo "settle_{$&cf}_{$&ct}_us = $&settle_us"
    echo "overshoot_{$&cf}_{$&ct}_pct = $&over"
    echo "glitch_{$&cf}_{$&ct}_fc = $&glitch_fc"
    echo "node_pp_{$&cf}_{$&ct}_mv = $&node_mv"
    echo "out_pp_{$&cf}_{$&ct}_lsb = $&out_lsb"
    if node_final > 0 and tnode > 4u
      let node_back_us = (tnode - 4u)*1e6
      echo "node_back_{$&cf}_{$&ct}_us = $&node_back_us"
    end
    if settle_us > settle_worst
      let settle_worst = settle_us
    end
    if over > overshoot_worst
      let overshoot_worst = over
    end
    if node_mv > node_pp_worst
      let node_pp_worst = node_mv
    end
    if out_lsb > out_pp_worst
      let out_pp_worst = out_lsb
    end
  else
    let node_pre_mv = node_pre*1e3
    let final_na = after*1e9
    let reference_na = reference*1e9
    echo "ERROR step_na: step $&cf to $&ct not measured (NODE $&node_pre_mv mV peak to peak ahead of the edge, final $&final_na nA against $&reference_na nA)"
    let failed = 1
  end
  let run = run + 1
end

* worst of the six steps, only when every step was measured
if failed = 0
  echo "settle_us = $&settle_worst"
  echo "overshoot_pct = $&overshoot_worst"
  echo "node_pp_mv = $&node_pp_worst"
  echo "out_pp_lsb = $&out_pp_worst"
end
.endc
.end
