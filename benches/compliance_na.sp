codebias_na compliance: full scale as each output steps 0.5 to 1.35 V, code 127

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

* outputs at 0.85 V, each in turn stepped 0.5 to 1.35 V in 50 mV steps held 1 s
* A .dc sweep would solve each point from the initial guesses under signoff's hsa mode, so the pins
* are stepped in a quasi-static transient as the code is in benches/code_steps.inc. OUT k holds
* 0.5 + 0.05 j V from 1 + 18k + j to 2 + 18k + j s and is read at the end of each hold.
vo0 OUT0 0 pwl(0 0.85 1 0.85 1.0000001 0.5 2 0.5 2.0000001 0.55 3 0.55 3.0000001 0.6 4 0.6
+ 4.0000001 0.65 5 0.65 5.0000001 0.7 6 0.7 6.0000001 0.75 7 0.75 7.0000001 0.8 8 0.8
+ 8.0000001 0.85 9 0.85 9.0000001 0.9 10 0.9 10.0000001 0.95 11 0.95 11.0000001 1.0 12 1.0
+ 12.0000001 1.05 13 1.05 13.0000001 1.1 14 1.1 14.0000001 1.15 15 1.15 15.0000001 1.2 16 1.2
+ 16.0000001 1.25 17 1.25 17.0000001 1.3 18 1.3 18.0000001 1.35 19 1.35 19.0000001 0.85)
vo1 OUT1 0 pwl(0 0.85 19 0.85 19.0000001 0.5 20 0.5 20.0000001 0.55 21 0.55 21.0000001 0.6 22 0.6
+ 22.0000001 0.65 23 0.65 23.0000001 0.7 24 0.7 24.0000001 0.75 25 0.75 25.0000001 0.8 26 0.8
+ 26.0000001 0.85 27 0.85 27.0000001 0.9 28 0.9 28.0000001 0.95 29 0.95 29.0000001 1.0 30 1.0
+ 30.0000001 1.05 31 1.05 31.0000001 1.1 32 1.1 32.0000001 1.15 33 1.15 33.0000001 1.2 34 1.2
+ 34.0000001 1.25 35 1.25 35.0000001 1.3 36 1.3 36.0000001 1.35 37 1.35 37.0000001 0.85)
vo2 OUT2 0 pwl(0 0.85 37 0.85 37.0000001 0.5 38 0.5 38.0000001 0.55 39 0.55 39.0000001 0.6 40 0.6
+ 40.0000001 0.65 41 0.65 41.0000001 0.7 42 0.7 42.0000001 0.75 43 0.75 43.0000001 0.8 44 0.8
+ 44.0000001 0.85 45 0.85 45.0000001 0.9 46 0.9 46.0000001 0.95 47 0.95 47.0000001 1.0 48 1.0
+ 48.0000001 1.05 49 1.05 49.0000001 1.1 50 1.1 50.0000001 1.15 51 1.15 51.0000001 1.2 52 1.2
+ 52.0000001 1.25 53 1.25 53.0000001 1.3 54 1.3 54.0000001 1.35 55 1.35 55.0000001 0.85)
vo3 OUT3 0 pwl(0 0.85 55 0.85 55.0000001 0.5 56 0.5 56.0000001 0.55 57 0.55 57.0000001 0.6 58 0.6
+ 58.0000001 0.65 59 0.65 59.0000001 0.7 60 0.7 60.0000001 0.75 61 0.75 61.0000001 0.8 62 0.8
+ 62.0000001 0.85 63 0.85 63.0000001 0.9 64 0.9 64.0000001 0.95 65 0.95 65.0000001 1.0 66 1.0
+ 66.0000001 1.05 67 1.05 67.0000001 1.1 68 1.1 68.0000001 1.15 69 1.15 69.0000001 1.2 70 1.2
+ 70.0000001 1.25 71 1.25 71.0000001 1.3 72 1.3 72.0000001 1.35 73 1.35 73.0000001 0.85)

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

* damp each step, as for the code steps
.option method=gear maxord=2 trtol=50

.control
set num_threads=1
save i(vo0) i(vo1) i(vo2) i(vo3)
echo "compliance_na: four outputs, 18 levels each, each held 1 s"
tran 0.5 73 0 0.5
linearize

* the half-second grid: level j of OUT k ends at 2(2 + 18k + j) and is halfway at one point less
let worst = 0
let unsettled = 0
let shifts = vector(4)
let k = 0
while k < 4
  if k = 0
    let iout = -i(vo0)
  end
  if k = 1
    let iout = -i(vo1)
  end
  if k = 2
    let iout = -i(vo2)
  end
  if k = 3
    let iout = -i(vo3)
  end
  let inom = iout[2]
  let imax = iout[4 + 36*k]
  let imin = imax
  let j = 0
  while j < 18
    let at = 4 + 36*k + 2*j
    let now = iout[at]
    let drift = abs(now - iout[at - 1])/inom
    if drift > unsettled
      let unsettled = drift
    end
    if now > imax
      let imax = now
    end
    if now < imin
      let imin = now
    end
    let j = j + 1
  end
  let shifts[k] = 100*(imax - imin)/inom
  if shifts[k] > worst
    let worst = shifts[k]
  end
  echo "compliance_na: OUT$&k at 0.85 V $&inom A, from $&imin to $&imax A"
  let k = k + 1
end

* a level still moving over the second half of its hold is no point of the sweep
echo "compliance_na: largest change over the second half of a hold, of full scale:" $&unsettled
if unsettled > 1e-5
  echo "ERROR: not settled at the end of each hold"
else
  let shift_pct_out0 = shifts[0]
  let shift_pct_out1 = shifts[1]
  let shift_pct_out2 = shifts[2]
  let shift_pct_out3 = shifts[3]
  print shift_pct_out0 shift_pct_out1 shift_pct_out2 shift_pct_out3
  let shift_pct = worst
  print shift_pct
end
.endc
.end
