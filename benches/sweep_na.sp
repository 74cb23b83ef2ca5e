codebias_na sweep: the whole nanoamp variant, all 128 codes, one quasi-static transient through the codes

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
.include $ROOT/cells/codebias_na.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias_na

.control
set num_threads=1
set wr_singlescale
* The branch and the units are schematic devices, so the branch's current is read at the device.
* The columns are the generator sweep's, so tools/linearity.py reads them: the M0 column holds the
* branch, so the ratio figures are an output's share of the branch (a sixteenth), and the mirror
* drain columns hold the output units' drains.
save i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.top) v(xdut.node) v(xdut.vref) v(xdut.ngate)
+ v(xdut.xsplit.d1) v(xdut.xsplit.d2) v(xdut.xsplit.d3) v(xdut.xsplit.d4)
+ @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id] v(xdut.sn) v(xdut.vgn)
echo "sweep: 128 codes, each held 1 s"
tran 0.5 128 0 0.5
linearize
* the half-second grid: code k ends at 2k+2 and is halfway through its hold at 2k+1
let a0 = -i(vo0)
let a1 = -i(vo1)
let a2 = -i(vo2)
let a3 = -i(vo3)
let am0 = @m.xdut.xsplit.xbr.msky130_fd_pr__nfet_01v8[id]
let atop = v(xdut.top)
let anode = v(xdut.node)
let aref = v(xdut.vref)
let agate = v(xdut.ngate)
let amd1 = v(xdut.xsplit.d1)
let amd2 = v(xdut.xsplit.d2)
let amd3 = v(xdut.xsplit.d3)
let amd4 = v(xdut.xsplit.d4)
.include $ROOT/benches/code_steps_read.inc
echo "sweep: codes 0 to 127 done"
.endc
.end
