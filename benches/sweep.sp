codebias sweep: whole generator, all 128 codes, one DC sweep of the code

* supply
vdd VDD 0 {vdd}

* code pins swept through every code
.include $ROOT/benches/code_sweep.inc

* outputs held at 0.85 V, as the next stage's input would hold them
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

* M0's current, read through a copy of M0 at NGATE and NODE
* The extracted sink's units carry the extractor's names, so M0 is read through a copy of its
* eight units whose gate and drain follow NGATE and NODE. The copy draws its own mismatch, so the
* ratio figures hold without mismatch only, as the rows that use them are set.
em0g M0G 0 xdut.ngate 0 1
em0d M0D 0 xdut.node 0 1
vm0s M0S 0 0
xm0copy M0D M0G M0S 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8

* Give each point up to 500 Newton iterations from the last one (itl2) and, where those fail, 500
* from the start (itl1) before gmin stepping. With the default itl1 of 100, most points of a sweep
* fell back to gmin stepping at ss_cold and the sweep took about 60% longer; itl2 at 500 in place
* of 50 takes another 10% off, with currents within 0.003 LSB.
.option itl1=500 itl2=500

.control
set num_threads=1
set wr_singlescale
save v(CODE) i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.top) v(xdut.node) v(xdut.vref) v(xdut.ngate)
+ v(xdut.xsink.md1) v(xdut.xsink.md2) v(xdut.xsink.md3) v(xdut.xsink.md4)
+ i(vm0s)
echo "sweep: 128 codes, one DC sweep"
dc vcode 0 127 1
let code = v(CODE)
let i0 = -i(vo0)
let i1 = -i(vo1)
let i2 = -i(vo2)
let i3 = -i(vo3)
let im0 = i(vm0s)
let vtop = v(xdut.top)
let vnode = v(xdut.node)
let vref = v(xdut.vref)
let vgate = v(xdut.ngate)
let md1 = v(xdut.xsink.md1)
let md2 = v(xdut.xsink.md2)
let md3 = v(xdut.xsink.md3)
let md4 = v(xdut.xsink.md4)
wrdata sweep_points.txt code i0 i1 i2 i3 im0 vtop vnode vref vgate md1 md2 md3 md4
echo "sweep: codes 0 to 127 done"
.endc
.end
