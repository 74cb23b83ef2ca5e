codebias startup: the reference and the outputs after a supply ramp, and the reference from its zero-current state

* whole generator at the code below, code pins through 1 kohm, outputs held at 0.85 V; the set pins
* rise with the supply
.param code=64
vcode cs 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})
ec0 cs0 0 cs 0 {floor(code/1)-2*floor(code/2)}
ec1 cs1 0 cs 0 {floor(code/2)-2*floor(code/4)}
ec2 cs2 0 cs 0 {floor(code/4)-2*floor(code/8)}
ec3 cs3 0 cs 0 {floor(code/8)-2*floor(code/16)}
ec4 cs4 0 cs 0 {floor(code/16)-2*floor(code/32)}
ec5 cs5 0 cs 0 {floor(code/32)-2*floor(code/64)}
ec6 cs6 0 cs 0 {floor(code/64)-2*floor(code/128)}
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
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* gear integration, since the trapezoidal rule rings on the held outputs' currents
* KLU gives the same figures as the default solver to the digits printed and takes about 15% less
* time, which the runs' 10 ns steps need to keep the bench as fast as its 50 ns one was.
.options method=gear klu

* supply: ramp from 0 V, or already up when zerorun = 1
.param zerorun=0
vdd VDD 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})

* zero-current state, held only for the operating point ahead of each transient
* The ramp runs start at 0 V, where these zeros are the natural solution anyway.
.ic v(xdut.xcore.pb)={zerorun*vdd} v(xdut.xcore.xref.ng)=0 v(xdut.xcore.xref.rtop)=0 v(xdut.xcore.xref.sense)=0

* replica of the degeneration, to turn V(RTOP) into I_ref at this corner and temperature
* Keep these four segments equal to the cell's own, since iref_ua is read through them.
vrep REP 0 0.1
xrep0 REP Q1 0 sky130_fd_pr__res_high_po w=0.69 l=13.8
xrep1 Q1 Q2 0 sky130_fd_pr__res_high_po w=0.69 l=13.8
xrep2 Q2 Q3 0 sky130_fd_pr__res_high_po w=0.69 l=13.8
xrep3 Q3 0 0 sky130_fd_pr__res_high_po w=0.69 l=13.8

.control
set num_threads=1

* run lengths
* Every run steps at 10 ns at most, which resolves a 10 MHz cycle. The last 20 us of each run give
* the peak-to-peak figures, its last 10 us the settled current. NODE settles slowest at code 1, within
* about 40 us of the ramp's start at sf, 1.62 V, -40 C, so the ramp runs last 60 us; the zero-current
* run, settled by 30 us, lasts 50 us.
compose codes values 64 1 127
let run = 0
while run < 3
  let setcode = codes[run]
  echo "startup: supply ramp 0 to vdd in 10 us at code $&setcode"
  alterparam code = $&setcode
  reset

  * save after the reset, which drops a device's saved currents
  save v(xdut.xcore.xref.rtop) v(xdut.node) i(vrep) @m.xdut.xcore.xref.xs1.msky130_fd_pr__nfet_01v8[id] i(vo0)
  tran 10n 60u 0 10n
  let iout = -i(vo0)

  * the reference's 90% time, at code 64
  if run = 0
    let t90 = -1
    let vfin = -1
    let ifin = 0
    meas tran vfin avg v(xdut.xcore.xref.rtop) from=55u to=60u
    meas tran ifin avg i(vrep) from=55u to=60u
    meas tran ires avg @m.xdut.xcore.xref.xs1.msky130_fd_pr__nfet_01v8[id] from=55u to=60u
    let thr = 0.9*vfin
    meas tran t90 when v(xdut.xcore.xref.rtop)=$&thr rise=1
    if vfin > 0 and ifin < 0
      let rrep = -0.1/ifin
      let iref = vfin/rrep
      let iref_ua = iref*1e6
      let residual_pct = 100*ires/iref
      echo "iref_ua = $&iref_ua"
      echo "startup_residual_pct = $&residual_pct"
    else
      echo "ERROR: no settled I_ref in the ramp run"
    end
    if t90 > 0
      let t90_us = t90*1e6
      echo "t90_us = $&t90_us"
    else
      echo "ERROR: t90 not measured"
    end
  end

  * the outputs' own 90% time
  * Take the last rising crossing: at 10 ns steps the switches' charge shows as a short spike through
  * 90% at code 1 while the supply still ramps, long before the output comes up.
  let out_t90 = -1
  let ifinal = 0
  let ilate = 0
  meas tran ifinal avg iout from=50u to=60u
  meas tran ilate avg iout from=40u to=50u
  let othr = 0.9*ifinal
  meas tran out_t90 when iout=$&othr rise=LAST
  if out_t90 > 0 and ifinal > 0 and abs(ifinal - ilate) < 0.01*ifinal
    let out_t90_us = out_t90*1e6
    echo "out_t90_code{$&setcode}_us = $&out_t90_us"
    echo "out_t90_us = $&out_t90_us"
  else
    echo "ERROR: the outputs did not settle within the run at code $&setcode"
  end

  * peak to peak over the last 20 us, OUT0 in LSB of this code's settled current
  let node_pp = -1
  let out_pp = -1
  meas tran node_pp pp v(xdut.node) from=40u to=60u
  meas tran out_pp pp iout from=40u to=60u
  if node_pp >= 0 and out_pp >= 0 and ifinal > 0
    let node_pp_mv = node_pp*1e3
    let out_pp_lsb = out_pp*setcode/ifinal
    echo "node_pp_mv = $&node_pp_mv"
    echo "out_pp_lsb = $&out_pp_lsb"
  else
    echo "ERROR: no peak to peak at code $&setcode"
  end

  * write OUT0 on a 0.1 us grid for the datasheet's curve, at code 64
  * Take every 10th point of the 10 ns linearized copy in a plot of its own, then return to the
  * ramp run's plot.
  if run = 0
    set rampplot = $curplot
    linearize iout
    set fineplot = $curplot
    setplot new
    let tgrid = vector(601)
    let igrid = vector(601)
    let k = 0
    while k < 601
      let tgrid[k] = {$fineplot}.time[10*k]
      let igrid[k] = {$fineplot}.iout[10*k]
      let k = k + 1
    end
    setscale tgrid
    wrdata startup_out0.txt igrid
    setplot $rampplot
    destroy $fineplot
  end
  let run = run + 1
end

* rerun from the zero-current state with the supply up, at code 64
echo "startup: zero-current state, supply already up"
alterparam code = 64
alterparam zerorun = 1
reset
save v(xdut.xcore.xref.rtop) v(xdut.node) i(vo0)
tran 10n 50u 0 10n
let iout = -i(vo0)
let tzero = -1
let vzfin = -1
let vzstart = 1
meas tran vzfin avg v(xdut.xcore.xref.rtop) from=45u to=50u
let thz = 0.9*vzfin
meas tran tzero when v(xdut.xcore.xref.rtop)=$&thz rise=1

* check that the run starts from the zero-current state
* When the held operating point fails, ngspice falls back to a transient one that drops the .ic
* and starts from the running reference, as it once did at ss_cold.
meas tran vzstart find v(xdut.xcore.xref.rtop) at=0
if tzero > 0 and vzfin > 0 and vzstart < 0.1*vzfin
  let zero_exit_us = tzero*1e6
  echo "zero_exit_us = $&zero_exit_us"
else
  echo "ERROR: zero_exit not measured, or the run did not start from the zero-current state"
end
let ifinal = 0
let node_pp = -1
let out_pp = -1
meas tran ifinal avg iout from=40u to=50u
meas tran node_pp pp v(xdut.node) from=30u to=50u
meas tran out_pp pp iout from=30u to=50u
if node_pp >= 0 and out_pp >= 0 and ifinal > 0
  let node_pp_mv = node_pp*1e3
  let out_pp_lsb = out_pp*64/ifinal
  echo "node_pp_mv = $&node_pp_mv"
  echo "out_pp_lsb = $&out_pp_lsb"
else
  echo "ERROR: no peak to peak after the zero-current state"
end
.endc

.end
