* codebias_level
* Output-node level: the PTAT level current runs through an nfet_01v8 diode over a res_high_po
* drop, and a res_high_po tap string across the pair divides the diode's CTAT V_GS plus the PTAT
* drop, so VREF = (V_GS + I R_drop) R_tap / R_string, flat to a few mV from -40 to 125 C.
* Every resistor is a ratio, to the reference's own resistor or within the string, so the poly
* spread cancels and V_GS alone sets the process spread, a quarter of it at VREF.

.subckt codebias_level ILEVEL VREF VSS
* CTAT diode
* W/L 10 holds 2.1 uA near weak inversion, where V_GS falls fastest with temperature
xdiode ILEVEL ILEVEL S VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* PTAT drop, about 63 kohm
* nine segments of the reference resistor's own shape, so the drop follows n UT ln 8 without the
* poly spread; the count sets the PTAT slope that cancels the diode's
xrd0 S rd1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd1 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd2 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd3 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd4 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd5 rd5 rd6 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd6 rd6 rd7 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd7 rd7 rd8 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xrd8 rd8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13.8

* tap string, twenty equal bars, about 1.8 Mohm
* It takes about 0.4 uA of the level current. The tap sits five bars up, so VREF is exactly a
* quarter of the diode's gate level.
xrs0 ILEVEL rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs1 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs2 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs3 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs4 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs5 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs6 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs7 rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs8 rs8 rs9 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs9 rs9 rs10 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs10 rs10 rs11 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs11 rs11 rs12 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs12 rs12 rs13 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs13 rs13 rs14 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs14 rs14 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs15 VREF rs16 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs16 rs16 rs17 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs17 rs17 rs18 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs18 rs18 rs19 VSS sky130_fd_pr__res_high_po w=0.35 l=95
xrs19 rs19 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=95

* VREF capacitor, about 2 pF
* The tap's 0.34 Mohm would let a code step's swing at NODE pull VREF through the input devices'
* gate capacitance, and the boost comparator then chattered at ss_cold. This holds VREF within a
* few mV, and with the tap it sets a 0.7 us time constant, far inside start-up.
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends codebias_level
