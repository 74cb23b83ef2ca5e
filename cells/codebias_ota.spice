* codebias_ota
* Five-transistor OTA: pfet_01v8 input pair, nfet_01v8 mirror load. INP drives the device on the
* load's diode side, so OUT rises with INP. The tail current comes in at ITAIL from the mirror.

.subckt codebias_ota VDD VSS INP INN OUT ITAIL
* input pair, own well at the tail
* High-VT devices, so that with both inputs at 0 V the tail still sits 0.21 V above OUT at its
* highest (0.57 V, code 127 at ff_hot) and the gain stays above 40 dB; the plain pfet_01v8 left
* 0.1 V there and 24 dB. 40 um2 each gives 1.4 mV of offset sigma with the load. Weak inversion at
* 27 nA a side, so gm is about 0.49 uS whatever the threshold, and sets the loop's crossing near
* 7 kHz with Cc. Keep L at 4 um: in the kit's models a longer L lowers gm and the gain.
xp1 dx INP ITAIL ITAIL sky130_fd_pr__pfet_01v8_hvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xp2 OUT INN ITAIL ITAIL sky130_fd_pr__pfet_01v8_hvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* the pair's n-well to the substrate
* Well drawn about 13 x 14 um around the pair. The combined library's pd2nw card carries the n-well
* to p-substrate junction's own constants (cj 9.155e-5 F/m2, js 4.21e-18 A/m2).
xwell VSS ITAIL sky130_fd_pr__model__parasitic__diode_pd2nw area=182 perim=54

* mirror load
* long L for gain and 80 um2 for offset; its gds, about six times the pair's, sets the 45 dB
xn1 dx dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xn2 OUT dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
.ends codebias_ota
