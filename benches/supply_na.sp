codebias_na supply: settled supply current at codes 0 and 127

.param code=0

* supply ramps up in 10 us, so the reference starts on its own
vdd VDD 0 pwl(0 0 10u {vdd})

* code pins through 1 kohm sources: code 0 or 127
vcode cs 0 {vdd*min(code, 1)}
rc0 cs C0 1k
rc1 cs C1 1k
rc2 cs C2 1k
rc3 cs C3 1k
rc4 cs C4 1k
rc5 cs C5 1k
rc6 cs C6 1k

* outputs held at 0.85 V; their currents do not pass through vdd
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

.control
set num_threads=1
let idd_worst = 0
let settled = 1
foreach code 0 127
  echo "supply: code $code, supply ramp then 1 ms settle"
  alterparam code = $code
  reset

  * save after the reset, which drops a device's saved currents
  save i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id]
  tran 1u 1m
  let isupply = -i(vdd)
  let iout = -(i(vo0) + i(vo1) + i(vo2) + i(vo3))
  let ibranch = @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id]
  meas tran idd avg isupply from=0.9m to=1m
  meas tran idd_early avg isupply from=0.8m to=0.9m
  meas tran iout_late avg iout from=0.9m to=1m
  meas tran branch_late avg ibranch from=0.9m to=1m
  let outputs_na = iout_late*1e9
  let branch_ua = branch_late*1e6
  echo "outputs_code{$code}_na = $&outputs_na"
  echo "branch_code{$code}_ua = $&branch_ua"
  if idd > 0 and abs(idd - idd_early) < 0.01*idd
    let idd_code_ua = idd*1e6
    echo "idd_code{$code}_ua = $&idd_code_ua"
    let idd_worst = max(idd_worst, idd_code_ua)
  else
    echo "ERROR: supply current not settled at code $code"
    let settled = 0
  end
end

* the larger of the two codes, once both settled
if settled
  let idd_ua = idd_worst
  echo "idd_ua = $&idd_ua"
end
.endc
.end
