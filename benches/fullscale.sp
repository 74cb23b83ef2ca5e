codebias fullscale: code 127, then full scale over temperature

* supply
vdd VDD 0 {vdd}

* code 127 through 1 kohm sources
vcode cs 0 {vdd}
rc0 cs C0 1k
rc1 cs C1 1k
rc2 cs C2 1k
rc3 cs C3 1k
rc4 cs C4 1k
rc5 cs C5 1k
rc6 cs C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* Give each point up to 500 Newton iterations from the last one before gmin stepping. With the
* default 100, most points of a sweep fell back to gmin stepping at ss_cold, and the sweep took
* about 60% longer for the same currents.
.option itl1=500

.control
set num_threads=1
save i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.top) @m.xdut.xcore.xmir.xtop0.msky130_fd_pr__pfet_01v8[vdsat]

* full scale at this corner
echo "fullscale: code 127 at the corner's temperature"
op
let fs = -(i(vo0) + i(vo1) + i(vo2) + i(vo3))/4
let fs_ua = fs*1e6
echo "fs_ua = $&fs_ua"

* headroom of the TOP mirror devices
let vsd = @vdd[dc] - v(xdut.top)
let vdsat = abs(@m.xdut.xcore.xmir.xtop0.msky130_fd_pr__pfet_01v8[vdsat])
let top_headroom_v = vsd - vdsat
echo "top_headroom_v = $&top_headroom_v"

* sweep temperature
echo "fullscale: temperature -40 to 125 C"
dc temp -40 125 5
let fsweep = -i(vo0)
wrdata fullscale_temp.txt fsweep
meas dc fcold find fsweep at=-40
meas dc froom find fsweep at=27
meas dc fhot find fsweep at=125
meas dc fmax max fsweep
meas dc fmin min fsweep
if froom > 0 and fmin > 0
  let drift_pct = 100*(fmax - fmin)/froom
  let fs_cold_ua = fcold*1e6
  let fs_hot_ua = fhot*1e6
  echo "drift_pct = $&drift_pct"
  echo "fs_cold_ua = $&fs_cold_ua"
  echo "fs_hot_ua = $&fs_hot_ua"
else
  echo "ERROR: full scale over temperature not measured"
end
.endc
.end
