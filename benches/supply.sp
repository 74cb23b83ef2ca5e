codebias supply: settled supply current at codes 0 and 127

.param code=0

* supply ramps up in 10 us, so the reference starts on its own
vdd VDD 0 pwl(0 0 10u {vdd})

* code pins through 1 kohm sources: code 0, 1 or 127
vcode cs 0 {vdd*min(code, 1)}
vupper cu 0 {vdd*min(floor(code/2), 1)}
rc0 cs C0 1k
rc1 cu C1 1k
rc2 cu C2 1k
rc3 cu C3 1k
rc4 cu C4 1k
rc5 cu C5 1k
rc6 cu C6 1k

* outputs held at 0.85 V; their currents do not pass through vdd
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

.control
set num_threads=1
foreach code 0 1 127
  echo "supply: code $code, supply ramp then 1 ms settle"
  alterparam code = $code
  reset

  * save after the reset, which drops a device's saved currents
  save i(vdd) i(vcode) @m.xdut.xcore.xota.xbp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xota.xcl.msky130_fd_pr__nfet_01v8[id]
  tran 1u 1m
  let isupply = -i(vdd)
  meas tran idd avg isupply from=0.9m to=1m
  meas tran idd_early avg isupply from=0.8m to=0.9m
  * the OTA's tail boost and NODE clamp, which must be back at zero once settled
  let boost = abs(@m.xdut.xcore.xota.xbp2.msky130_fd_pr__pfet_01v8[id])
  let clamp = abs(@m.xdut.xcore.xota.xcl.msky130_fd_pr__nfet_01v8[id])
  meas tran boost_late avg boost from=0.9m to=1m
  meas tran clamp_late avg clamp from=0.9m to=1m
  let boost_na = boost_late*1e9
  let clamp_na = clamp_late*1e9
  echo "boost_code{$code}_na = $&boost_na"
  echo "clamp_code{$code}_na = $&clamp_na"
  if idd > 0 and abs(idd - idd_early) < 0.01*idd
    let idd_ua = idd*1e6
    echo "idd_ua = $&idd_ua"
  else
    echo "ERROR: supply current not settled at code $code"
  end
end
.endc
.end
