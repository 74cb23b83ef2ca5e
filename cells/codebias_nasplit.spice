* codebias_nasplit
* Nanoamp output cell: nfet_01v8 sink M0 with its drain at NODE, Miller Cc (kit MIM) in series with
* Rz (res_high_po) from NODE to NGATE, one M0 unit as the branch (an eighth of M0's current) from
* the split's common source SN, and a sixteen-way split of that branch between identical nfet_01v8
* units with a common gate VGN. Each unit's drain sits under an nfet_01v8_lvt cascode at the same
* gate, so all sixteen drains share one level; four cascodes drive OUT0 to OUT3 directly and twelve
* feed VDD. At code 0 the four output cascodes' gates are switched from VGN to VSS and their units'
* drains are joined to four VDD units' drains. A second Miller branch (Cf in series with Rf) sits
* beside Cc and Rz.
* Every unit, cascode and the branch is its own instance, so each draws its own mismatch.

.subckt codebias_nasplit NODE NGATE SN VGN ZERO ZEROB VDD VSS OUT0 OUT1 OUT2 OUT3
* loop sink, as in codebias_sink
* Eight 10/4 um units, 320 um2 in all. W/L 20 holds moderate inversion, so V_DS 0.15 V saturates it
* up to 34 uA; the gate area sets NGATE's pole as in codebias.
xm0 NODE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=8 m=8

* branch, one M0 unit on NGATE with its drain at SN
* The VGN loop holds SN at NODE, so the branch sees M0's V_DS and carries an eighth of M0's current
* at every code (2.1 to 2.9 uA at full scale and 27 C, 3.6 uA at ff_hot). Its own mismatch against
* M0 moves full scale only.
xbr SN NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* split units, sixteen of 6/10 um at gate VGN, sources at SN, bodies at VSS
* Equal devices at one gate, one source and one drain level carry a sixteenth each at any inversion
* level, so W/L 0.6 (moderate inversion at full scale) costs no ratio. Keep W narrow: at ff_hot
* the junctions leak about 10 pA per um of width, and each unit's drain leak lands on its output.
* The gate area is VGN's load: at 6/20 um the outputs took 55 us to reach 90% at code 1 and
* ss_cold after a supply ramp, since VGN lagged and the cascodes lifted the drains, which the
* units' 0.8 nA then discharged. 60 um2 gives sigma(VT) 0.43 mV with the kit's 3.36 mV um, an
* output pair near 1.5% (sigma(VT)/(n U_T) a unit, weak inversion, 2% allowed at tt).
xu1 d1 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu2 d2 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu3 d3 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu4 d4 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu5 d5 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu6 d6 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu7 d7 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu8 d8 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu9 d9 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu10 d10 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu11 d11 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu12 d12 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu13 d13 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu14 d14 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu15 d15 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xu16 d16 VGN SN VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833

* cascodes, nfet_01v8_lvt 40/1 um, gate at VGN (the outputs' through the code-0 switch)
* With no bias of their own the drains follow the code's current. The drain's margin past the
* units' pinch-off is (VT0 - VT0_lvt)/n + U_T ln(1/IC) of the cascode, so W/L 40 keeps it above
* 6 U_T at code 127 in every corner (the ss_cold margin is the lowest). L 1 um, where the lvt
* threshold is lowest, and no switch at the pins: each junction on an output's path adds the
* model's 1 pS leak, which is 0.1% of the ss_cold code-1 current at 0.85 V.
xc1 OUT0 cg d1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc2 OUT1 cg d2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc3 OUT2 cg d3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
xc4 OUT3 cg d4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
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

* code-0 switch of the output cascodes' gates
* At code 0 M0 stays parked near the code-1 current, so the output cascodes are turned off and
* the units' drains stay at SN's level, where the units supply their own leakage. The gate node
* carries no current, so the switch adds no error at codes 1 to 127.
xtn cg ZEROB VGN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xtp cg ZERO VGN VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpd cg ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* output units' drains held at code 0
* With the output cascodes off, each output unit's drain fell to SN, and leaving code 0 its cascode
* pulled it back up by about 0.15 V from the pin, which OUT0 passed as a 74% overshoot of the 0 to 1
* step. At code 0 each output unit's drain is joined to a VDD unit's, whose cascode then carries
* both, so the drain stays near its level. At other codes the two drains sit at one level and the
* switch is off. Narrowest width, since its junction at 125 C leaks about 7 pA into the output.
xh1 d1 ZERO d5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xh2 d2 ZERO d6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xh3 d3 ZERO d7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xh4 d4 ZERO d8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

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

* high-frequency Miller branch, Cf about 1 pF and Rf about 50 kohm
* Above Cc and Rz's corner (about 110 kHz) only Rz joined NODE to NGATE, and M0's gm, Rz and the
* two nodes' capacitances rang near 1 MHz with a Q of about 4 at high codes. The boost raises the
* OTA's gm up to tenfold, and the ring became a limit cycle. Rf, ten times M0's 1/gm at full scale
* and a tenth of Rz, damps the ring from code 8 up with the boost on, while Rz's zero still sets
* the margin at code 1. Keep Cf small: the OTA slews NGATE through Cc and Cf after a step down.
xcf NODE cf sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf cf NGATE VSS sky130_fd_pr__res_high_po w=0.35 l=50
.ends codebias_nasplit
