codebias step: code steps and recovery of the output-node loop

.param cfrom=0 cto=1

* supply
vdd VDD 0 {vdd}

* code pins: 1 kohm sources with 2 ns edges at 20 us
vc0 cs0 0 pwl(0 {vdd*(floor(cfrom/1)-2*floor(cfrom/2))} 20u {vdd*(floor(cfrom/1)-2*floor(cfrom/2))} 20.002u {vdd*(floor(cto/1)-2*floor(cto/2))})
vc1 cs1 0 pwl(0 {vdd*(floor(cfrom/2)-2*floor(cfrom/4))} 20u {vdd*(floor(cfrom/2)-2*floor(cfrom/4))} 20.002u {vdd*(floor(cto/2)-2*floor(cto/4))})
vc2 cs2 0 pwl(0 {vdd*(floor(cfrom/4)-2*floor(cfrom/8))} 20u {vdd*(floor(cfrom/4)-2*floor(cfrom/8))} 20.002u {vdd*(floor(cto/4)-2*floor(cto/8))})
vc3 cs3 0 pwl(0 {vdd*(floor(cfrom/8)-2*floor(cfrom/16))} 20u {vdd*(floor(cfrom/8)-2*floor(cfrom/16))} 20.002u {vdd*(floor(cto/8)-2*floor(cto/16))})
vc4 cs4 0 pwl(0 {vdd*(floor(cfrom/16)-2*floor(cfrom/32))} 20u {vdd*(floor(cfrom/16)-2*floor(cfrom/32))} 20.002u {vdd*(floor(cto/16)-2*floor(cto/32))})
vc5 cs5 0 pwl(0 {vdd*(floor(cfrom/32)-2*floor(cfrom/64))} 20u {vdd*(floor(cfrom/32)-2*floor(cfrom/64))} 20.002u {vdd*(floor(cto/32)-2*floor(cto/64))})
vc6 cs6 0 pwl(0 {vdd*(floor(cfrom/64)-2*floor(cfrom/128))} 20u {vdd*(floor(cfrom/64)-2*floor(cfrom/128))} 20.002u {vdd*(floor(cto/64)-2*floor(cto/128))})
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
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* gear integration
* The trapezoidal rule rings point to point on the currents of the held outputs, by 0.4 LSB after
* the 63 to 64 step, which the final average then reads as a slow tail. KLU takes about 15% less
* time than the default solver at the runs' 10 ns steps.
.options method=gear klu

.control
set num_threads=1
save i(vo0) v(xdut.node) v(xdut.vref)
compose froms values 127 0 0 1 63
compose tos values 0 1 127 0 64

* run lengths
* Every run steps at 10 ns at most, which resolves a 10 MHz cycle. The step to code 0 from full
* scale runs to 120 us, because NODE takes about 60 us to come back to VREF after it, the others
* to 70 us; the last 20 us of each give the final current and the peak-to-peak figures.
compose stops values 120u 70u 70u 70u 70u
let lsb = 0
let run = 0
while run < 5
  let cf = froms[run]
  let ct = tos[run]
  let tstop = stops[run]
  let tlast = tstop - 20u
  echo "step: code $&cf to $&ct"
  alterparam cfrom = $&cf
  alterparam cto = $&ct
  reset
  tran 10n $&tstop 0 10n
  let iout = -i(vo0)
  meas tran before avg iout from=10u to=19u
  meas tran after avg iout from=$&tlast to=$&tstop
  meas tran vref_final avg v(xdut.vref) from=$&tlast to=$&tstop

  * LSB from the full-scale run, which goes first
  if run = 0
    let lsb = before/127
  end

  * end of the switches' charge glitch
  * The switch gates' charge kicks NODE at the edge, and the loop's fast path brings it back within
  * a microsecond. The glitch ends where NODE last comes back within 5 mV of VREF in the first
  * 5 us, and the overshoot is read after it. A step from or to code 0 parks the loop or releases
  * it, so it has no glitch figures, and its overshoot is read from 0.5 us.
  let node_err = abs(v(xdut.node) - vref_final)
  meas tran node_err_late find node_err at=25u
  let tback = 20.5u
  meas tran tback when node_err=5m cross=LAST from=20.002u to=25u
  let regulated = 0
  let tglitch = 20.5u
  if node_err_late < 0.005 and cf > 0 and ct > 0
    let regulated = 1
    let tglitch = tback
  end
  meas tran glitch max iout from=20u to=$&tglitch
  meas tran glitch_dip min iout from=20u to=$&tglitch
  let deviation = iout - after
  meas tran charge integ deviation from=20u to=$&tglitch
  meas tran peak max iout from=$&tglitch to=$&tstop
  meas tran dip min iout from=$&tglitch to=$&tstop

  * settling within 0.25 LSB of the final current
  let err = abs(iout - after)
  let band = 0.25*lsb
  meas tran tset when err=band cross=LAST
  let swing = after - before
  if lsb > 0 and abs(swing) > 0.5*lsb and tset > 20u
    let settle_us = (tset - 20u)*1e6
    if swing > 0
      let overshoot_pct = 100*(peak - after)/swing
      let glitch_lsb = (glitch - after)/lsb
    else
      let overshoot_pct = 100*(after - dip)/(-swing)
      let glitch_lsb = (glitch_dip - after)/lsb
    end
    if run < 4
      echo "settle_code0_us = $&settle_us"
    end
    if run = 0
      echo "settle_127_0_us = $&settle_us"
    end
    if run = 1
      echo "settle_0_1_us = $&settle_us"
    end
    if run = 2
      echo "settle_0_127_us = $&settle_us"
    end
    if run = 3
      echo "settle_1_0_us = $&settle_us"
    end
    if run = 4
      echo "settle_63_64_us = $&settle_us"
    end
    echo "settle_us = $&settle_us"
    echo "overshoot_pct = $&overshoot_pct"
    if regulated
      let glitch_us = (tglitch - 20u)*1e6
      let glitch_pc = charge*1e12
      let glitch_lsb_us = charge/lsb*1e6
      echo "glitch_lsb = $&glitch_lsb"
      echo "glitch_us = $&glitch_us"
      echo "glitch_pc = $&glitch_pc"
      echo "glitch_lsb_us = $&glitch_lsb_us"
    else
      echo "step: a step from or to code 0, or NODE not back at VREF 5 us after the edge, so no glitch is read apart"
    end
  else
    echo "ERROR: step $&cf to $&ct not measured"
  end

  * peak to peak over the last 20 us, OUT0 in the full-scale run's LSB
  let node_pp = -1
  let out_pp = -1
  meas tran node_pp pp v(xdut.node) from=$&tlast to=$&tstop
  meas tran out_pp pp iout from=$&tlast to=$&tstop
  if node_pp >= 0 and out_pp >= 0 and lsb > 0
    let node_pp_mv = node_pp*1e3
    let out_pp_lsb = out_pp/lsb
    echo "node_pp_mv = $&node_pp_mv"
    echo "out_pp_lsb = $&out_pp_lsb"
  else
    echo "ERROR: no peak to peak after the step $&cf to $&ct"
  end
  let run = run + 1
end
.endc
.end
