codebias_na split_na: the split's shares at codes 1, 16, 64 and 127, no mismatch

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
save @m.xdut.xsplit.xu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xu16.msky130_fd_pr__nfet_01v8[id] i(vo0) i(vo1) i(vo2) i(vo3) @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id]
echo "split_na: codes 1, 16, 64 and 127, each held 1 s"
tran 0.5 4 0 0.5
linearize

* the sixteen units' channel currents and their sum
let u1 = @m.xdut.xsplit.xu1.msky130_fd_pr__nfet_01v8[id]
let u2 = @m.xdut.xsplit.xu2.msky130_fd_pr__nfet_01v8[id]
let u3 = @m.xdut.xsplit.xu3.msky130_fd_pr__nfet_01v8[id]
let u4 = @m.xdut.xsplit.xu4.msky130_fd_pr__nfet_01v8[id]
let u5 = @m.xdut.xsplit.xu5.msky130_fd_pr__nfet_01v8[id]
let u6 = @m.xdut.xsplit.xu6.msky130_fd_pr__nfet_01v8[id]
let u7 = @m.xdut.xsplit.xu7.msky130_fd_pr__nfet_01v8[id]
let u8 = @m.xdut.xsplit.xu8.msky130_fd_pr__nfet_01v8[id]
let u9 = @m.xdut.xsplit.xu9.msky130_fd_pr__nfet_01v8[id]
let u10 = @m.xdut.xsplit.xu10.msky130_fd_pr__nfet_01v8[id]
let u11 = @m.xdut.xsplit.xu11.msky130_fd_pr__nfet_01v8[id]
let u12 = @m.xdut.xsplit.xu12.msky130_fd_pr__nfet_01v8[id]
let u13 = @m.xdut.xsplit.xu13.msky130_fd_pr__nfet_01v8[id]
let u14 = @m.xdut.xsplit.xu14.msky130_fd_pr__nfet_01v8[id]
let u15 = @m.xdut.xsplit.xu15.msky130_fd_pr__nfet_01v8[id]
let u16 = @m.xdut.xsplit.xu16.msky130_fd_pr__nfet_01v8[id]
let total = u1 + u2 + u3 + u4 + u5 + u6 + u7 + u8 + u9 + u10 + u11 + u12 + u13 + u14 + u15 + u16
let branch = @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id]

* each output unit's share of the split, and each pin's current against the branch, at the end
* of each hold (points 2, 4, 6 and 8 of the half-second grid) and halfway through it
let worst = 0
let worst_pins = 0
let settle = 0
let k = 1
while k < 5
  if k = 1
    let unit = u1
    let pin = -i(vo0)
  end
  if k = 2
    let unit = u2
    let pin = -i(vo1)
  end
  if k = 3
    let unit = u3
    let pin = -i(vo2)
  end
  if k = 4
    let unit = u4
    let pin = -i(vo3)
  end
  let share = unit/total
  let pinshare = pin/branch
  let ends = vector(4)
  let pins = vector(4)
  let j = 0
  while j < 4
    let ends[j] = share[2*j+2]
    let pins[j] = pinshare[2*j+2]
    let change = abs(share[2*j+2] - share[2*j+1])/share[2*j+2]
    if change > settle
      let settle = change
    end
    let j = j + 1
  end
  let spread = 100*(maximum(ends) - minimum(ends))/mean(ends)
  let spread_pins = 100*(maximum(pins) - minimum(pins))/mean(pins)
  if spread > worst
    let worst = spread
  end
  if spread_pins > worst_pins
    let worst_pins = spread_pins
  end
  let k = k + 1
end

* shares at the four codes for OUT0, for the log
let s0 = u1/total
let c1 = 16*s0[2]
let c16 = 16*s0[4]
let c64 = 16*s0[6]
let c127 = 16*s0[8]
echo "split_na: OUT0 share times 16 at codes 1, 16, 64, 127:" $&c1 $&c16 $&c64 $&c127

* The shares must not move over the second half of a hold.
if settle > 1e-5
  echo "ERROR split_na: a share still moved by" $&settle "over the second half of a hold"
else
  echo "split_spread_pct = $&worst"
  echo "pin_share_spread_pct = $&worst_pins"
end
.endc
.end
