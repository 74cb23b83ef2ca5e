* codebias_level
* Output-node level and cascode bias: an nfet_01v8 diode over a res_high_po string. The tap gives
* VREF = I_level R_tap, PTAT with no resistor spread; the diode's gate gives VCASC.

.subckt codebias_level ILEVEL VREF VCASC VSS
* cascode replica at full-scale density
* W/L is the cascode's 40/1 times I_level/I_FS (2.5/19.8), so at full scale every mirror drain sits
* at the diode's source, just above VREF
xdiode ILEVEL ILEVEL DS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* filter towards the cascode gates
* 20 kohm with the gates' load keeps the outputs' kicks off the diode
xrf ILEVEL VCASC VSS sky130_fd_pr__res_high_po w=0.69 l=40

* headroom step above the tap
* about 15 mV, so no mirror drain falls below NODE at full scale
xrh DS VREF VSS sky130_fd_pr__res_high_po w=0.69 l=10

* tap string, about 84 kohm
* 0.21 V at 2.5 uA and 27 C; four equal bars for layout
xr0 VREF r1 VSS sky130_fd_pr__res_high_po w=0.69 l=45
xr1 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=45
xr2 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=45
xr3 r3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=45
.ends codebias_level
