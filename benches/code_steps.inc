* code pins stepped through every code in a quasi-static transient, shared by the generator's sweeps
* signoff runs ngspice in its HSPICE-compatible mode (ngbehavior=hsa), in which a .dc sweep solves
* every point as a new operating point from the initial junction guesses, so a sweep of the whole
* generator took 700 to 900 Newton iterations a code and needed gmin stepping at about 55 of the
* 128 codes. A transient starts each time point from the last one, so these pins count through the
* codes as a 7-bit binary counter, one code a second, and the benches read each code at the end of
* its hold. With Gear integration the steps grow to half a second within a few dozen points after
* each edge, and then the circuit's slowest node (picoamps into femtofarads, a few ms) has settled
* many times over: each code is read at its DC operating point, and each bench checks that by
* comparing the code's value at the middle of its hold with the one at its end.
* Bit k rises at k seconds' worth of codes (2^k s) and toggles every 2^k s, with 100 ns edges, each
* from a 1 kohm source as before. Keep the hold at 1 s: the benches' control lines use it as a
* number (tran 0.5 128 0 0.5, and code k read at 2k+2 and 2k+1 of the half-second grid).
vb0 cs0 0 pulse(0 {vdd} 1 100n 100n 0.9999999 2)
vb1 cs1 0 pulse(0 {vdd} 2 100n 100n 1.9999999 4)
vb2 cs2 0 pulse(0 {vdd} 4 100n 100n 3.9999999 8)
vb3 cs3 0 pulse(0 {vdd} 8 100n 100n 7.9999999 16)
vb4 cs4 0 pulse(0 {vdd} 16 100n 100n 15.9999999 32)
vb5 cs5 0 pulse(0 {vdd} 32 100n 100n 31.9999999 64)
vb6 cs6 0 pulse(0 {vdd} 64 100n 100n 63.9999999 128)
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k

* Gear (BDF2) damps each step's transient where the trapezoidal rule would ring at steps far longer
* than the circuit's time constants. trtol 50 in place of 7 lets the steps grow about three times
* sooner after each edge; the values read at the end of each hold agreed with a .dc sweep's to
* 3e-6 LSB at tt with trtol 7, 50 and 200.
.option method=gear maxord=2 trtol=50
