* codebias_ota
* Five-transistor OTA: pfet_01v8 input pair, nfet_01v8 mirror load. INP drives the device on the
* load's diode side, so OUT rises with INP. The tail current comes in at ITAIL from the mirror.

.subckt codebias_ota VDD VSS INP INN OUT ITAIL
* input pair, own well at the tail
* 80 um2 each for offset; weak inversion at 27 nA a side, so gm is about 0.49 uS and sets the loop's
* crossing near 7 kHz with Cc. Keep L at 4 um: in the kit's models a longer L lowers gm and the gain
* (39.6 dB at L 8 um).
xp1 dx INP ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.015 nrs=0.015
xp2 OUT INN ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.015 nrs=0.015

* the pair's n-well to the substrate
* Well drawn about 23 x 14 um around the pair. The combined library's pd2nw card carries the n-well
* to p-substrate junction's own constants (cj 9.155e-5 F/m2, js 4.21e-18 A/m2).
xwell VSS ITAIL sky130_fd_pr__model__parasitic__diode_pd2nw area=322 perim=74

* mirror load
* long L for gain and 80 um2 for offset; its gds, about six times the pair's, sets the 45 dB
xn1 dx dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xn2 OUT dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
.ends codebias_ota
