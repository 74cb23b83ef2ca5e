* code pins of the step-matrix decks, shared by benches/step_matrix_*.sp
* Each deck sets six codes, s0 to s5. The run starts from the operating point at s0 and holds it
* for tpre, then steps to s1, s2 and on, one step every tseg. Each step starts from the settled end
* of the one before, so a deck solves one cold operating point (slow in the HSPICE-compatible mode)
* in place of one a step. Each step's final current and peak-to-peak figures are read over its last
* 20 us. Keep tseg at 60 us: after a step down to code 0 or 1 NODE comes back to VREF through the
* loop's slow crossing at those codes (about 12 kHz), and at 40 us it still moved by 3 to 10 mV.
.param tpre=10u tseg=60u
.csparam tpre={tpre}
.csparam tseg={tseg}
.csparam s0={s0}
.csparam s1={s1}
.csparam s2={s2}
.csparam s3={s3}
.csparam s4={s4}
.csparam s5={s5}
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* code pins: 1 kohm sources with 2 ns edges
vc0 cs0 0 pwl(0 {vdd*bit(s0,0)} {tpre} {vdd*bit(s0,0)} {tpre+2n} {vdd*bit(s1,0)} {tpre+tseg} {vdd*bit(s1,0)} {tpre+tseg+2n} {vdd*bit(s2,0)} {tpre+2*tseg} {vdd*bit(s2,0)} {tpre+2*tseg+2n} {vdd*bit(s3,0)} {tpre+3*tseg} {vdd*bit(s3,0)} {tpre+3*tseg+2n} {vdd*bit(s4,0)} {tpre+4*tseg} {vdd*bit(s4,0)} {tpre+4*tseg+2n} {vdd*bit(s5,0)})
vc1 cs1 0 pwl(0 {vdd*bit(s0,1)} {tpre} {vdd*bit(s0,1)} {tpre+2n} {vdd*bit(s1,1)} {tpre+tseg} {vdd*bit(s1,1)} {tpre+tseg+2n} {vdd*bit(s2,1)} {tpre+2*tseg} {vdd*bit(s2,1)} {tpre+2*tseg+2n} {vdd*bit(s3,1)} {tpre+3*tseg} {vdd*bit(s3,1)} {tpre+3*tseg+2n} {vdd*bit(s4,1)} {tpre+4*tseg} {vdd*bit(s4,1)} {tpre+4*tseg+2n} {vdd*bit(s5,1)})
vc2 cs2 0 pwl(0 {vdd*bit(s0,2)} {tpre} {vdd*bit(s0,2)} {tpre+2n} {vdd*bit(s1,2)} {tpre+tseg} {vdd*bit(s1,2)} {tpre+tseg+2n} {vdd*bit(s2,2)} {tpre+2*tseg} {vdd*bit(s2,2)} {tpre+2*tseg+2n} {vdd*bit(s3,2)} {tpre+3*tseg} {vdd*bit(s3,2)} {tpre+3*tseg+2n} {vdd*bit(s4,2)} {tpre+4*tseg} {vdd*bit(s4,2)} {tpre+4*tseg+2n} {vdd*bit(s5,2)})
vc3 cs3 0 pwl(0 {vdd*bit(s0,3)} {tpre} {vdd*bit(s0,3)} {tpre+2n} {vdd*bit(s1,3)} {tpre+tseg} {vdd*bit(s1,3)} {tpre+tseg+2n} {vdd*bit(s2,3)} {tpre+2*tseg} {vdd*bit(s2,3)} {tpre+2*tseg+2n} {vdd*bit(s3,3)} {tpre+3*tseg} {vdd*bit(s3,3)} {tpre+3*tseg+2n} {vdd*bit(s4,3)} {tpre+4*tseg} {vdd*bit(s4,3)} {tpre+4*tseg+2n} {vdd*bit(s5,3)})
vc4 cs4 0 pwl(0 {vdd*bit(s0,4)} {tpre} {vdd*bit(s0,4)} {tpre+2n} {vdd*bit(s1,4)} {tpre+tseg} {vdd*bit(s1,4)} {tpre+tseg+2n} {vdd*bit(s2,4)} {tpre+2*tseg} {vdd*bit(s2,4)} {tpre+2*tseg+2n} {vdd*bit(s3,4)} {tpre+3*tseg} {vdd*bit(s3,4)} {tpre+3*tseg+2n} {vdd*bit(s4,4)} {tpre+4*tseg} {vdd*bit(s4,4)} {tpre+4*tseg+2n} {vdd*bit(s5,4)})
vc5 cs5 0 pwl(0 {vdd*bit(s0,5)} {tpre} {vdd*bit(s0,5)} {tpre+2n} {vdd*bit(s1,5)} {tpre+tseg} {vdd*bit(s1,5)} {tpre+tseg+2n} {vdd*bit(s2,5)} {tpre+2*tseg} {vdd*bit(s2,5)} {tpre+2*tseg+2n} {vdd*bit(s3,5)} {tpre+3*tseg} {vdd*bit(s3,5)} {tpre+3*tseg+2n} {vdd*bit(s4,5)} {tpre+4*tseg} {vdd*bit(s4,5)} {tpre+4*tseg+2n} {vdd*bit(s5,5)})
vc6 cs6 0 pwl(0 {vdd*bit(s0,6)} {tpre} {vdd*bit(s0,6)} {tpre+2n} {vdd*bit(s1,6)} {tpre+tseg} {vdd*bit(s1,6)} {tpre+tseg+2n} {vdd*bit(s2,6)} {tpre+2*tseg} {vdd*bit(s2,6)} {tpre+2*tseg+2n} {vdd*bit(s3,6)} {tpre+3*tseg} {vdd*bit(s3,6)} {tpre+3*tseg+2n} {vdd*bit(s4,6)} {tpre+4*tseg} {vdd*bit(s4,6)} {tpre+4*tseg+2n} {vdd*bit(s5,6)})
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k

* gear integration, as in benches/step.sp
.options method=gear
