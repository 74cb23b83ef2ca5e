codebias_na hold_na: SN against NODE at codes 1, 16, 64 and 127, the VGN loop's hold

* supply
vdd VDD 0 {vdd}

* code pins: codes 1, 16, 64 and 127, each held 1 s with 100 ns edges, each from a 1 kohm source
vb0 cs0 0 pwl(0 {vdd} 1 {vdd} 1.0000001 0 2 0 2.0000001 0 3 0 3.0000001 {vdd})
rc0 cs0 C0 1k
vb1 cs1 0 pwl(0 0 1 0 1.0000001 0 2 0 2.0000001 0 3 0 3.0000001 {vdd})
rc1 cs1 C1 1k
vb2 cs2 0 pwl(0 0 1 0 1.0000001 0 2 0 2.0000001 0 3 0 3.0000001 {vdd})
rc2 cs2 C2 1k
vb3 cs3 0 pwl(0 0 1 0 1.0000001 0 2 0 2.0000001 0 3 0 3.0000001 {vdd})
rc3 cs3 C3 1k
vb4 cs4 0 pwl(0 0 1 0 1.0000001 {vdd} 2 {vdd} 2.0000001 0 3 0 3.0000001 {vdd})
rc4 cs4 C4 1k
vb5 cs5 0 pwl(0 0 1 0 1.0000001 0 2 0 2.0000001 0 3 0 3.0000001 {vdd})
rc5 cs5 C5 1k
vb6 cs6 0 pwl(0 0 1 0 1.0000001 0 2 0 2.0000001 {vdd} 3 {vdd} 3.0000001 {vdd})
rc6 cs6 C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

* Gear with long steps reads each code at its DC operating point, as in benches/code_steps.inc
.option method=gear maxord=2 trtol=50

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
