* codebias_sink
* nfet_01v8 sink M0 with its drain at NODE, Miller Cc (kit MIM) in series with Rz (res_high_po) from
* NODE to NGATE, and four mirrors of M0, each under an nfet_01v8 cascode biased at VCASC; mirrors
* and cascodes are built of the replica's units.

.subckt codebias_sink NODE NGATE VCASC VSS OUT0 OUT1 OUT2 OUT3
* Every mirror and cascode is built of units (m, mult) that the replica in codebias_casc shares, so
* the replica's density against the outputs' is set by unit counts, not by the kit's width effects.

* loop sink
* 1,280 um2 for output matching; W/L 20 keeps it in moderate inversion, saturated at V_DS 0.15 V up to 34 uA;
* eight 20/8 um units, the replica's mirror being one
xm0 NODE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 mult=8 m=8

* output mirrors, equal to M0: eight 20/8 um units each
xm1 md1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 mult=8 m=8
xm2 md2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 mult=8 m=8
xm3 md3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 mult=8 m=8
xm4 md4 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 mult=8 m=8

* cascodes
* W/L 20 at L 2 um: moderate inversion at full scale, so 0.15 V of V_DS holds them saturated, and
* L 2 um cuts the drain-induced shift between the outputs (0.5 to 1.2 V) and the replica at VDD.
* Ten 4/2 um units each against the replica's one, while the mirrors are eight units against one:
* the replica cascode runs at 10/8 of the outputs' density, so the mirror drains sit n UT ln 1.25
* above the replica's drain, which covers the drain-induced shift and the cascode OTA's error
xc1 OUT0 VCASC md1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=10 m=10
xc2 OUT1 VCASC md2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=10 m=10
xc3 OUT2 VCASC md3 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=10 m=10
xc4 OUT3 VCASC md4 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 mult=10 m=10

* Miller capacitor, about 10 pF
* four 35 x 35 um MIM plates
xcc0 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc1 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* nulling resistor, about 1/gm0 at code 1
* four bars of 0.35 x 60 um, about 220 kohm
xrz0 cz rz1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz1 rz1 rz2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz2 rz2 rz3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz3 rz3 NGATE VSS sky130_fd_pr__res_high_po w=0.35 l=60
.ends codebias_sink
