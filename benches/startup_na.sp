codebias_na startup_na: the outputs after a 10 us supply ramp, and the VGN loop from VGN at VSS

* whole variant at code 64, 1 or 127 (codeset), code pins through 1 kohm, outputs held at 0.85 V;
* the set pins rise with the supply
.param codeset=64
vcode cs 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})
ecode0 cs0 0 cs 0 {codeset-2*floor(codeset/2)}
ecode1 cs1 0 cs 0 {floor(codeset/2)-2*floor(codeset/4)}
ecode2 cs2 0 cs 0 {floor(codeset/4)-2*floor(codeset/8)}
ecode3 cs3 0 cs 0 {floor(codeset/8)-2*floor(codeset/16)}
ecode4 cs4 0 cs 0 {floor(codeset/16)-2*floor(codeset/32)}
ecode5 cs5 0 cs 0 {floor(codeset/32)-2*floor(codeset/64)}
ecode6 cs6 0 cs 0 {floor(codeset/64)-2*floor(codeset/128)}
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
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
let node_pp_worst = 0
let out_pp_worst = 0
let failed = 0

* run the supply ramp at codes 64, 1 and 127
* Every run keeps a 10 ns maximum step from its start: with longer steps Gear damps a limit
* cycle away, so a cycle that the ramp starts would not show in the last 20 us. Peak to peak is
* taken as max less min, since a flat trace gives a pp of exactly zero, which reads as a failed
* measure.
foreach code 64 1 127
  echo "startup_na: supply ramp 0 to vdd in 10 us at code $code, outputs followed to 100 us"
  alterparam codeset = $code
  reset
  save i(vo0) i(vdd) v(xdut.vgn) v(xdut.sn) v(xdut.node)
  tran 10n 100u 0 10n

  * settled values, then the outputs' 90% time from the start of the ramp
  * Take the last rising crossing, since at code 1 the outputs pass a few nA while the code pins
  * and NODE come up with the supply, which crossed 90% at 3.5 us.
  let iout = -i(vo0)
  let snerr = v(xdut.sn) - v(xdut.node)
  let t90 = -1
  let ifinal = 0
  let ilate = 0
  let snfinal = 1
  let idd = -1
  let node_max = -1
  let node_min = -1
  let out_max = -1
  let out_min = 1
  meas tran ifinal avg iout from=80u to=100u
  meas tran ilate avg iout from=60u to=80u
  meas tran snfinal avg snerr from=80u to=100u
  meas tran vgnfinal avg v(xdut.vgn) from=80u to=100u
  meas tran node_max max v(xdut.node) from=80u to=100u
  meas tran node_min min v(xdut.node) from=80u to=100u
  meas tran out_max max iout from=80u to=100u
  meas tran out_min min iout from=80u to=100u
  let isupply = -i(vdd)
  meas tran idd avg isupply from=80u to=100u
  let thr = 0.9*ifinal
  meas tran t90 when iout=$&thr rise=last
  let ifinal_na = ifinal*1e9
  let snfinal_mv = snfinal*1e3
  echo "startup_na: code $code settled: out0 $&ifinal_na nA, vgn $&vgnfinal V, sn - node $&snfinal_mv mV"

  * judge the run, with OUT0's ripple in LSB of this code's own current
  if ifinal > 0 and abs(ifinal - ilate) < 0.01*ifinal and abs(snfinal) < 0.005 and t90 > 0 and idd > 0 and node_min > 0 and node_max >= node_min and out_max >= out_min
    let t90_us = t90*1e6
    echo "t90_code{$code}_us = $&t90_us"
    echo "t90_us = $&t90_us"
    let idd_ua = idd*1e6
    echo "idd_code{$code}_ua = $&idd_ua"
    let node_mv = (node_max - node_min)*1e3
    let out_lsb = (out_max - out_min)/(ifinal/$code)
    echo "node_pp_code{$code}_mv = $&node_mv"
    echo "out_pp_code{$code}_lsb = $&out_lsb"
    if node_mv > node_pp_worst
      let node_pp_worst = node_mv
    end
    if out_lsb > out_pp_worst
      let out_pp_worst = out_lsb
    end
  else
    echo "ERROR startup_na: code $code, the outputs or SN did not settle by 100 us"
    let failed = 1
  end
end

* rerun with the supply up and VGN and SN released from VSS
echo "startup_na: supply up, code 64, VGN and SN released from VSS"
alterparam codeset = 64
alterparam zerorun = 1
reset
save i(vo0) v(xdut.vgn) v(xdut.sn) v(xdut.node)
tran 10n 100u 0 10n
let iout = -i(vo0)
let snerr = v(xdut.sn) - v(xdut.node)
let tzero = -1
let izfinal = 0
let izlate = 0
let vgnstart = 1
let snzfinal = 1
let node_max = -1
let node_min = -1
let out_max = -1
let out_min = 1
meas tran vgnstart find v(xdut.vgn) at=0
meas tran nodestart find v(xdut.node) at=0
meas tran izfinal avg iout from=80u to=100u
meas tran izlate avg iout from=60u to=80u
meas tran snzfinal avg snerr from=80u to=100u
meas tran node_max max v(xdut.node) from=80u to=100u
meas tran node_min min v(xdut.node) from=80u to=100u
meas tran out_max max iout from=80u to=100u
meas tran out_min min iout from=80u to=100u
let thz = 0.9*izfinal
meas tran tzero when iout=$&thz rise=last
echo "startup_na: at release vgn $&vgnstart V, node $&nodestart V"
if abs(vgnstart) < 0.01 and izfinal > 0 and abs(izfinal - izlate) < 0.01*izfinal and abs(snzfinal) < 0.005 and tzero > 0 and node_min > 0 and node_max >= node_min and out_max >= out_min
  let vgn_zero_us = tzero*1e6
  echo "vgn_zero_t90_us = $&vgn_zero_us"
  let node_mv = (node_max - node_min)*1e3
  let out_lsb = (out_max - out_min)/(izfinal/64)
  echo "node_pp_release_mv = $&node_mv"
  echo "out_pp_release_lsb = $&out_lsb"
  if node_mv > node_pp_worst
    let node_pp_worst = node_mv
  end
  if out_lsb > out_pp_worst
    let out_pp_worst = out_lsb
  end
else
  echo "ERROR startup_na: from VGN at VSS, the outputs or SN did not settle by 100 us"
  let failed = 1
end

* worst ripple of the four runs, only when every run was measured
if failed = 0
  echo "node_pp_mv = $&node_pp_worst"
  echo "out_pp_lsb = $&out_pp_worst"
end
.endc

.end
