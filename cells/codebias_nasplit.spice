* codebias_nasplit
* Nanoamp output cell: nfet_01v8 sink M0 with its drain at NODE, Miller Cc (kit MIM) in series with
* Rz (res_high_po) from NODE to NGATE, one M0 unit as the branch (an eighth of M0's current) from
* the split's common source SN, and a sixteen-way split of that branch between identical
* weak-inversion nfet_01v8 units with a common gate VGN. Each unit's drain sits under an
* nfet_01v8_lvt cascode at the same gate, so all sixteen drains share one level; four cascodes
* feed OUT0 to OUT3 through switches that steer them to VDD at code 0, twelve feed VDD.
* Every unit, cascode and the branch is its own instance, so each draws its own mismatch.

.subckt codebias_nasplit NODE NGATE SN VGN ZERO ZEROB VDD VSS OUT0 OUT1 OUT2 OUT3
* loop sink, as in codebias_sink
* Eight 10/4 um units, 320 um2 in all. W/L 20 holds moderate inversion, so V_DS 0.15 V saturates it
* up to 34 uA; the gate area sets NGATE's pole as in codebias.
xm0 NODE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8

* branch, one M0 unit on NGATE with its drain at SN
* The VGN loop holds SN at NODE, so the branch sees M0's V_DS and carries an eighth of M0's current
* at every code (2.1 to 2.9 uA at full scale). Its own mismatch against M0 moves full scale only.
xbr SN NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* split units, sixteen of 30/7.5 um at gate VGN, sources at SN, bodies at VSS
* Equal devices at one gate, one source and one drain level carry a sixteenth each at any inversion
* level. W/L 4 keeps them in weak inversion up to full scale (I/I_spec about 0.1 at 180 nA), so the
* EKV pinch-off lies a few U_T below SN and the drains clear it by a wide margin. 225 um2 each puts
* an output pair's sigma near 1.4% (sigma(VT)/(n U_T) a unit, 2% allowed at tt).
xu1 d1 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu2 d2 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu3 d3 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu4 d4 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu5 d5 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu6 d6 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu7 d7 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu8 d8 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu9 d9 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu10 d10 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu11 d11 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu12 d12 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu13 d13 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu14 d14 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu15 d15 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
xu16 d16 VGN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=7.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097

* cascodes, nfet_01v8_lvt 40/1 um at the same gate VGN
* A cascode at the units' gate with ten times their W/L and the lower threshold of the lvt device
* carries the same current with its source, the unit's drain, (VT0 - VT0_lvt)/n + U_T ln 10 above
* SN: about 0.15 V at 27 C, falling when cold with U_T. That level rises with temperature where the
* pinch-off margin needs it and stays near 0.35 V at ss_cold, so an output at 0.5 V still leaves its
* cascode saturated. No bias of its own, so the drains follow the code's current with VGN. L 1 um
* keeps the drain-induced shift of an output cascode's source small as its pin moves.
xc1 od1 VGN d1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc2 od2 VGN d2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc3 od3 VGN d3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc4 od4 VGN d4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc5 VDD VGN d5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc6 VDD VGN d6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc7 VDD VGN d7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc8 VDD VGN d8 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc9 VDD VGN d9 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc10 VDD VGN d10 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc11 VDD VGN d11 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc12 VDD VGN d12 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc13 VDD VGN d13 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc14 VDD VGN d14 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc15 VDD VGN d15 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc16 VDD VGN d16 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725

* output switches
* At code 0 M0 stays parked near the code-1 current and the branch near an eighth of it, a whole LSB
* at each output, so each output's current is steered from its pin to VDD. The switches sit above
* the cascodes, so their resistance adds no error; 2/1 um drops microvolts at 180 nA, and an off
* switch's drain on its pin leaks picoamps at 125 C.
xs1 OUT0 ZEROB od1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xs2 OUT1 ZEROB od2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xs3 OUT2 ZEROB od3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xs4 OUT3 ZEROB od4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd1 VDD ZERO od1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd2 VDD ZERO od2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd3 VDD ZERO od3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd4 VDD ZERO od4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Miller capacitor and nulling resistor, as in codebias_sink
xcc0 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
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
.ends codebias_nasplit
