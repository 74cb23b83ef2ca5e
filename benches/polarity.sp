codebias polarity: the loop pulls NODE to VREF from either side

.param code=1 node0=0

* supply
vdd VDD 0 {vdd}

* code pins, static, each from a 1 kohm source
vc0 cs0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 cs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 cs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 cs3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 cs4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 cs5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc6 cs6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* NODE start, held during the operating point only
.ic v(xdut.node)={node0}

.control
set num_threads=1
save v(xdut.node) v(xdut.vref)
compose codes values 1 64 127 1 64 127
compose starts values 0 0 0 0.6 0.6 0.6
let run = 0
while run < 6
  let code = codes[run]
  let start = starts[run]
  echo "polarity: code $&code, NODE from $&start V"
  alterparam code = $&code
  alterparam node0 = $&start
  reset
  tran 1u 1.5m
  let offset = abs(v(xdut.node) - v(xdut.vref))
  meas tran finalerr avg offset from=1.4m to=1.5m
  meas tran firstnode find v(xdut.node) at=0
  let treach = -1
  meas tran treach when offset=5m cross=LAST
  let err_mv = finalerr*1e3
  if abs(firstnode - start) < 0.02
    echo "node_error_mv = $&err_mv"
    if finalerr < 5m and treach > 0
      let reach_us = treach*1e6
      echo "reach_us = $&reach_us"
    else
      echo "polarity: NODE did not reach VREF, so no reach time"
    end
  else
    echo "ERROR: NODE did not start from $&start V"
  end
  let run = run + 1
end
.endc
.end
