codebias_na hold_na: SN against NODE at codes 1, 16, 64 and 127, the VGN loop's hold

* supply
vdd VDD 0 {vdd}

* code pins at codes 1, 16, 64 and 127, each held 1 s (benches/code_four.inc)
.include $ROOT/benches/code_four.inc

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

.control
set num_threads=1
save v(xdut.sn) v(xdut.node) v(xdut.vgn)
echo "hold_na: codes 1, 16, 64 and 127, each held 1 s"
tran 0.5 4 0 0.5
linearize

* SN less NODE at the end of each hold (points 2, 4, 6 and 8) and halfway through it
let error = v(xdut.sn) - v(xdut.node)
let worst = 0
let moved = 0
let j = 0
while j < 4
  let here = abs(error[2*j+2])
  if here > worst
    let worst = here
  end
  let change = abs(error[2*j+2] - error[2*j+1])
  if change > moved
    let moved = change
  end
  let vgn_end = v(xdut.vgn)[2*j+2]
  let err_mv = 1e3*error[2*j+2]
  echo "hold_na: hold $&j: sn - node $&err_mv mV, vgn $&vgn_end V"
  let j = j + 1
end

* The error must not move over the second half of a hold.
if moved > 1e-5
  echo "ERROR hold_na: SN less NODE still moved by" $&moved "V over the second half of a hold"
else
  let sn_error_mv = 1e3*worst
  echo "sn_error_mv = $&sn_error_mv"
end
.endc
.end
