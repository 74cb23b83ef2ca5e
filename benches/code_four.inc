* code pins held at codes 1, 16, 64 and 127 in a quasi-static transient, shared by the short benches
* Each code is held 1 s (tran 0.5 4 0 0.5 reads code k's end at point 2k+2 of the half-second grid
* and its middle at 2k+1), and Gear with long steps reads each at its DC operating point, as in
* benches/code_steps.inc.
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

.option method=gear maxord=2 trtol=50
