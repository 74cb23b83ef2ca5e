codebias startup: the reference after a supply ramp and from its zero-current state

* whole generator at code 64, or code 1 when code1 = 1, code pins through 1 kohm, outputs held at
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
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* gear integration, since the trapezoidal rule rings on the held outputs' currents
.options method=gear

* supply: ramp from 0 V, or already up when zerorun = 1
.param zerorun=0
vdd VDD 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})

* zero-current state, held only for the operating point ahead of each transient
* The ramp run starts at 0 V, where these zeros are the natural solution anyway.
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
save v(xdut.xcore.xref.rtop) i(vrep) @m.xdut.xcore.xref.xs1.msky130_fd_pr__nfet_01v8[id] i(vo0)

* run the supply ramp, long enough for the outputs
echo "startup: supply ramp 0 to vdd in 10 us, outputs followed to 600 us"
tran 20n 600u 0 50n
let t90 = -1
let vfin = -1
let ifin = 0
meas tran vfin avg v(xdut.xcore.xref.rtop) from=55u to=60u
meas tran ifin avg i(vrep) from=55u to=60u
meas tran ires avg @m.xdut.xcore.xref.xs1.msky130_fd_pr__nfet_01v8[id] from=55u to=60u
let thr = 0.9*vfin
meas tran t90 when v(xdut.xcore.xref.rtop)=$&thr rise=1

* the outputs' own 90% time
let out_t90 = -1
let ifinal = 0
let iout = -i(vo0)
meas tran ifinal avg iout from=560u to=600u
meas tran ilate avg iout from=520u to=560u
let othr = 0.9*ifinal
meas tran out_t90 when iout=$&othr rise=1

* write OUT0 on a 1 us grid for the datasheet's curve
* The run has about 12,000 points, so take every 50th of its 20 ns linearized copy in a plot of its
* own, then return to the ramp run's plot.
set rampplot = $curplot
linearize iout
set fineplot = $curplot
setplot new
let tgrid = vector(601)
let igrid = vector(601)
let k = 0
while k < 601
  let tgrid[k] = {$fineplot}.time[50*k]
  let igrid[k] = {$fineplot}.iout[50*k]
  let k = k + 1
end
setscale tgrid
wrdata startup_out0.txt igrid
setplot $rampplot
destroy $fineplot

* check the ramp run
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
if out_t90 > 0 and ifinal > 0 and abs(ifinal - ilate) < 0.01*ifinal
  let out_t90_us = out_t90*1e6
  echo "out_t90_code64_us = $&out_t90_us"
  echo "out_t90_us = $&out_t90_us"
else
  echo "ERROR: the outputs did not settle by 600 us"
end

* the outputs' own 90% time at code 1
echo "startup: supply ramp 0 to vdd in 10 us at code 1, outputs followed to 100 us"
alterparam code1=1
reset
tran 20n 100u 0 50n
let out1_t90 = -1
let ifinal1 = 0
let iout1 = -i(vo0)
meas tran ifinal1 avg iout1 from=90u to=100u
meas tran ilate1 avg iout1 from=80u to=90u
let othr1 = 0.9*ifinal1
meas tran out1_t90 when iout1=$&othr1 rise=1
if out1_t90 > 0 and ifinal1 > 0 and abs(ifinal1 - ilate1) < 0.01*ifinal1
  let out_t90_code1_us = out1_t90*1e6
  echo "out_t90_code1_us = $&out_t90_code1_us"
  echo "out_t90_us = $&out_t90_code1_us"
else
  echo "ERROR: the outputs did not settle by 100 us at code 1"
end
alterparam code1=0

* rerun from the zero-current state with the supply up
echo "startup: zero-current state, supply already up"
alterparam zerorun=1
reset
tran 20n 60u
let tzero = -1
let vzfin = -1
meas tran vzfin avg v(xdut.xcore.xref.rtop) from=55u to=60u
let thz = 0.9*vzfin
meas tran tzero when v(xdut.xcore.xref.rtop)=$&thz rise=1
if tzero > 0
  let zero_exit_us = tzero*1e6
  echo "zero_exit_us = $&zero_exit_us"
else
  echo "ERROR: zero_exit not measured"
end
.endc

.end
