codebias sweep: whole generator, all 128 codes, one operating point each

* supply
vdd VDD 0 {vdd}

* code pins, each from a 1 kohm source
vc0 cs0 0 0
vc1 cs1 0 0
vc2 cs2 0 0
vc3 cs3 0 0
vc4 cs4 0 0
vc5 cs5 0 0
vc6 cs6 0 0
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k

* outputs held at 0.85 V, as the next stage's input would hold them
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

.control
set num_threads=1
set wr_singlescale
set appendwrite
save i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.top) v(xdut.node) v(xdut.vref) v(xdut.ngate)
+ v(xdut.xsink.md1) v(xdut.xsink.md2) v(xdut.xsink.md3) v(xdut.xsink.md4)
+ @m.xdut.xsink.xm0.msky130_fd_pr__nfet_01v8[id]
let vhi = @vdd[dc]
echo "sweep: 128 codes, one operating point each"

* step through every code
let code = 0
while code < 128
  alter vc0 dc = vhi*(floor(code/1)-2*floor(code/2))
  alter vc1 dc = vhi*(floor(code/2)-2*floor(code/4))
  alter vc2 dc = vhi*(floor(code/4)-2*floor(code/8))
  alter vc3 dc = vhi*(floor(code/8)-2*floor(code/16))
  alter vc4 dc = vhi*(floor(code/16)-2*floor(code/32))
  alter vc5 dc = vhi*(floor(code/32)-2*floor(code/64))
  alter vc6 dc = vhi*(floor(code/64)-2*floor(code/128))
  destroy all
  op
  let i0 = -i(vo0)
  let i1 = -i(vo1)
  let i2 = -i(vo2)
  let i3 = -i(vo3)
  let im0 = @m.xdut.xsink.xm0.msky130_fd_pr__nfet_01v8[id]
  let vtop = v(xdut.top)
  let vnode = v(xdut.node)
  let vref = v(xdut.vref)
  let vgate = v(xdut.ngate)
  let md1 = v(xdut.xsink.md1)
  let md2 = v(xdut.xsink.md2)
  let md3 = v(xdut.xsink.md3)
  let md4 = v(xdut.xsink.md4)
  wrdata sweep_points.txt code i0 i1 i2 i3 im0 vtop vnode vref vgate md1 md2 md3 md4
  if code % 16 = 15
    echo "sweep: code $&code done"
  end
  let code = code + 1
end
.endc
.end
