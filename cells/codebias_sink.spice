* codebias_sink
* nfet_01v8 sink M0 with its drain at NODE, Miller Cc (kit MIM) in series with Rz (res_high_po) from
* NODE to NGATE, four mirrors of M0, each under an nfet_01v8 cascode biased at VCASC and an nfet
* switch pair that steers it to its pin or, at code 0, to VDD, and the cascode-bias replica branch (one mirror unit under one cascode unit).
* Every mirror and cascode is built of one unit each, so the replica's density against the
* outputs' is set by unit counts, not by the kit's width effects.

.subckt codebias_sink NODE NGATE VCASC ZERO ZEROB RDRAIN RCD VDD VSS OUT0 OUT1 OUT2 OUT3
* loop sink
* Eight 10/4 um units, 320 um2 in all. W/L 20 holds moderate inversion, so V_DS 0.15 V saturates it
* up to 34 uA. A quarter of the 20/8 um units' gate area puts NGATE's pole at code 1 three to four
* times higher, and the output pairs' sigma rises from about 0.25% to about 0.5%.
xm0 NODE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8

* output mirrors, equal to M0
xm1 md1 NMIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8
xm2 md2 NMIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8
xm3 md3 NMIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8
xm4 md4 NMIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8

* replica mirror, one unit, an eighth of each output
xrm RDRAIN NMIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* cascodes
* Eighteen 4/2 um units each against the replica's two, while the mirrors are eight units against
* one: the replica cascode runs at 18/16 of the outputs' density, so the mirror drains sit
* n UT ln 1.125 above the replica's drain, which covers the cascode OTA's error and what is left of
* the drain-induced shift with the replica's drain at RCD, a diode below VDD (codebias_casc). W/L
* 36 an output keeps them in weak inversion at full scale, where that offset holds from code 1 to
* 127; ten 4/2 um units (W/L 20) reached moderate inversion, the offset grew by 3 mV over the codes
* and cost 0.01 LSB of INL. L 2 um keeps the drain-induced shift small, and 0.15 V of V_DS holds
* them saturated.
xc1 cd1 VCASC md1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=18 m=18
xc2 cd2 VCASC md2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=18 m=18
xc3 cd3 VCASC md3 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=18 m=18
xc4 cd4 VCASC md4 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=18 m=18

* replica cascode, two units, drain at RCD
xrc RCD VCASC RDRAIN VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=2 m=2

* output switches
* At code 0 M0 and the mirrors stay parked near the code-1 current, and each output's current is
* steered from its pin to VDD. The cascodes keep conducting, so the mirror drains stay at NODE's
* level and nothing kicks NGATE when the code leaves 0. The switches sit above the cascodes, so
* their on resistance adds no error: 4/1 um keeps the drop under 20 mV at 34 uA with 1.1 V of gate
* drive, and an off switch leaks picoamps into its pin.
xs1 OUT0 ZEROB cd1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xs2 OUT1 ZEROB cd2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xs3 OUT2 ZEROB cd3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xs4 OUT3 ZEROB cd4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xd1 VDD ZERO cd1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xd2 VDD ZERO cd2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xd3 VDD ZERO cd3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xd4 VDD ZERO cd4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073

* output gate filter
* The mirrors' gates sit behind about 55 kohm, so NGATE carries M0's gate alone and its pole rises,
* while the outputs follow NGATE through about 0.4 us. A switch's charge glitch at NODE passes
* through M0 within a microsecond, and the filter spreads it in the outputs.
xrf0 NGATE rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrf1 rf1 NMIR VSS sky130_fd_pr__res_high_po w=0.35 l=30

* Miller capacitor
xcc0 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* nulling resistor
* ten bars of 0.35 x 60 um, about 550 kohm, so its zero sits near the second pole at code 1
xrz0 cz rz1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz1 rz1 rz2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz2 rz2 rz3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz3 rz3 rz4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz4 rz4 rz5 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz5 rz5 rz6 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz6 rz6 rz7 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz7 rz7 rz8 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz8 rz8 rz9 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz9 rz9 NGATE VSS sky130_fd_pr__res_high_po w=0.35 l=60
.ends codebias_sink
