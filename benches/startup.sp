* codebias_ref start-up testbench

* reference with the generator's mirror on PB
xref VDD 0 PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL codebias_mirror

* mirror outputs held as the generator holds them
vtop TOP 0 1.0
vlevel ILEVEL 0 0.75
vtail ITAIL 0 1.0

* supply: ramp from 0 V, or already up when zerorun = 1
.param zerorun=0
vdd VDD 0 pwl(0 {zerorun*vdd} 10u {vdd} 100u {vdd})

* zero-current state, held only for the operating point ahead of each transient
* The ramp run starts at 0 V, where these zeros are the natural solution anyway.
.ic v(PB)={zerorun*vdd} v(xref.ng)=0 v(xref.rtop)=0 v(xref.sense)=0

* replica of the degeneration, to turn V(RTOP) into I_ref at this corner and temperature
* Keep these four segments equal to the cell's own, since iref_ua is read through them.
vrep REP 0 0.1
xrep0 REP Q1 0 sky130_fd_pr__res_high_po w=0.69 l=13.8
xrep1 Q1 Q2 0 sky130_fd_pr__res_high_po w=0.69 l=13.8
xrep2 Q2 Q3 0 sky130_fd_pr__res_high_po w=0.69 l=13.8
xrep3 Q3 0 0 sky130_fd_pr__res_high_po w=0.69 l=13.8

.control
set num_threads=1
save v(xref.rtop) i(vrep) @m.xref.xs1.msky130_fd_pr__nfet_01v8[id]

* run the supply ramp
echo "startup: supply ramp 0 to vdd in 10 us"
tran 20n 60u
let t90 = -1
let vfin = -1
let ifin = 0
meas tran vfin avg v(xref.rtop) from=55u to=60u
meas tran ifin avg i(vrep) from=55u to=60u
meas tran ires avg @m.xref.xs1.msky130_fd_pr__nfet_01v8[id] from=55u to=60u
let thr = 0.9*vfin
meas tran t90 when v(xref.rtop)=$&thr rise=1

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

* rerun from the zero-current state with the supply up
echo "startup: zero-current state, supply already up"
alterparam zerorun=1
reset
tran 20n 60u
let tzero = -1
let vzfin = -1
meas tran vzfin avg v(xref.rtop) from=55u to=60u
let thz = 0.9*vzfin
meas tran tzero when v(xref.rtop)=$&thz rise=1
if tzero > 0
  let zero_exit_us = tzero*1e6
  echo "zero_exit_us = $&zero_exit_us"
else
  echo "ERROR: zero_exit not measured"
end
.endc

.end
