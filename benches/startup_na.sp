codebias_na startup_na: the outputs after a 10 us supply ramp, and the VGN loop from VGN at VSS

* whole variant at code 64, or code 1 when code1 = 1, code pins through 1 kohm, outputs held at
* 0.85 V; the set pin rises with the supply
.param code1=0
vcode cs 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})
ecode0 cs0 0 cs 0 {code1}
ecode6 cs6 0 cs 0 {1-code1}
rc0 cs0 C0 1k
rc1 0 C1 1k
rc2 0 C2 1k
rc3 0 C3 1k
rc4 0 C4 1k
rc5 0 C5 1k
rc6 cs6 C6 1k
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85
.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

* gear integration, since the trapezoidal rule rings on the held outputs' currents
.options method=gear

* supply: ramp from 0 V, or already up when zerorun = 1
.param zerorun=0
vdd VDD 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})

* VGN and SN at VSS, held only for the operating point ahead of each transient
* The ramp runs start at 0 V, where these zeros are the natural solution anyway.
.ic v(xdut.vgn)=0 v(xdut.sn)=0

.control
set num_threads=1

* run the supply ramp at code 64, then at code 1
foreach code1 0 1
  if $code1 = 1
    set code = 1
  else
    set code = 64
  end
  echo "startup_na: supply ramp 0 to vdd in 10 us at code $code, outputs followed to 300 us"
  alterparam code1 = $code1
  reset
  save i(vo0) i(vdd) v(xdut.vgn) v(xdut.sn) v(xdut.node)
  tran 20n 300u 0 50n

  * settled values, then the outputs' 90% time from the start of the ramp
  * Take the last rising crossing, since at code 1 the outputs pass a few nA while the code pins
  * and NODE come up with the supply, which crossed 90% at 3.5 us.
  let iout = -i(vo0)
  let snerr = v(xdut.sn) - v(xdut.node)
  let t90 = -1
  let ifinal = 0
  meas tran ifinal avg iout from=280u to=300u
  meas tran ilate avg iout from=260u to=280u
  meas tran snfinal avg snerr from=280u to=300u
  meas tran vgnfinal avg v(xdut.vgn) from=280u to=300u
  let isupply = -i(vdd)
  meas tran idd avg isupply from=280u to=300u
  let thr = 0.9*ifinal
  meas tran t90 when iout=$&thr rise=last
  let ifinal_na = ifinal*1e9
  let snfinal_mv = snfinal*1e3
  echo "startup_na: code $code settled: out0 $&ifinal_na nA, vgn $&vgnfinal V, sn - node $&snfinal_mv mV"

  * judge the run
  if ifinal > 0 and abs(ifinal - ilate) < 0.01*ifinal and abs(snfinal) < 0.005 and t90 > 0
    let t90_us = t90*1e6
    echo "t90_code{$code}_us = $&t90_us"
    echo "t90_us = $&t90_us"
    let idd_ua = idd*1e6
    echo "idd_code{$code}_ua = $&idd_ua"
  else
    echo "ERROR startup_na: code $code, the outputs or SN did not settle by 300 us"
  end
end

* rerun with the supply up and VGN and SN released from VSS
echo "startup_na: supply up, code 64, VGN and SN released from VSS"
alterparam code1 = 0
alterparam zerorun = 1
reset
save i(vo0) v(xdut.vgn) v(xdut.sn) v(xdut.node)
tran 20n 200u 0 50n
let iout = -i(vo0)
let snerr = v(xdut.sn) - v(xdut.node)
let tzero = -1
let izfinal = 0
meas tran vgnstart find v(xdut.vgn) at=0
meas tran nodestart find v(xdut.node) at=0
meas tran izfinal avg iout from=180u to=200u
meas tran izlate avg iout from=160u to=180u
meas tran snzfinal avg snerr from=180u to=200u
let thz = 0.9*izfinal
meas tran tzero when iout=$&thz rise=last
echo "startup_na: at release vgn $&vgnstart V, node $&nodestart V"
if abs(vgnstart) < 0.01 and izfinal > 0 and abs(izfinal - izlate) < 0.01*izfinal and abs(snzfinal) < 0.005 and tzero > 0
  let vgn_zero_us = tzero*1e6
  echo "vgn_zero_t90_us = $&vgn_zero_us"
else
  echo "ERROR startup_na: from VGN at VSS, the outputs or SN did not settle by 200 us"
end
.endc

.end
