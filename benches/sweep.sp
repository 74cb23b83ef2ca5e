codebias sweep: whole generator, all 128 codes, one quasi-static transient through the codes

* supply
vdd VDD 0 {vdd}

* code pins stepped through every code, one a second (benches/code_steps.inc)
.include $ROOT/benches/code_steps.inc

* outputs held at 0.85 V, as the next stage's input would hold them
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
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

.control
set num_threads=1
set wr_singlescale
save i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.top) v(xdut.node) v(xdut.vref) v(xdut.ngate)
+ v(xdut.xsink.md1) v(xdut.xsink.md2) v(xdut.xsink.md3) v(xdut.xsink.md4)
+ i(vm0s)
echo "sweep: 128 codes, each held 1 s"
tran 0.5 128 0 0.5
linearize
* the half-second grid: code k ends at 2k+2 and is halfway through its hold at 2k+1
let a0 = -i(vo0)
let a1 = -i(vo1)
let a2 = -i(vo2)
let a3 = -i(vo3)
let am0 = i(vm0s)
let atop = v(xdut.top)
let anode = v(xdut.node)
let aref = v(xdut.vref)
let agate = v(xdut.ngate)
let amd1 = v(xdut.xsink.md1)
let amd2 = v(xdut.xsink.md2)
let amd3 = v(xdut.xsink.md3)
let amd4 = v(xdut.xsink.md4)
.include $ROOT/benches/code_steps_read.inc
echo "sweep: codes 0 to 127 done"
.endc
.end
