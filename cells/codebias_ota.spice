* codebias_ota
* Five-transistor OTA (pfet_01v8_hvt input pair, nfet_01v8 mirror load) with an up-slew boost: a
* small pfet comparator pair on the same inputs, whose output side sinks twice the input side's
* current, lets the excess through a diode only once INP is about n UT ln 2 above INN, and a mirror
* adds K times that excess to the tail. INP drives the device on the load's diode side, so OUT
* rises with INP.

.subckt codebias_ota VDD VSS INP INN OUT ITAIL ICMP CLAMP CBOOST RPULL
* input pair, own well at the tail
* High-VT devices, so that with both inputs at 0 V the tail still sits 0.21 V above OUT at its
* highest (0.57 V, code 127 at ff_hot) and the gain stays above 40 dB; the plain pfet_01v8 left
* 0.1 V there and 24 dB. 40 um2 each gives 1.4 mV of offset sigma with the load. Weak inversion at
* 27 nA a side, so gm is about 0.49 uS whatever the threshold. Keep L at 4 um: in the kit's models
* a longer L lowers gm and the gain.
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

* boost comparator pair, hvt like the input pair for the same headroom
* 1.2 uA of tail, so its output slews a few V/us into the clamp and boost gates and catches NODE
* within tens of nanoseconds of a large up-step
xc1 ca INP ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xc2 cz INN ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xcwell VSS ICMP sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=32

* comparator load, 1:2
* cz's side sinks twice ca's current, so at balance cz sits near VSS and neither the boost nor the
* clamp conducts; they turn on once INP is n UT ln 2 above INN
xd1 ca ca VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd2 cz ca VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=2 m=2

* excess diode
xdz cz cz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* tail boosts, K = 8 into this tail and 2 into the cascode-bias OTA's (CBOOST)
* The pfets are wide for a low V_SG at 10 uA, so the mirror into the tail, near 1.4 V, stays
* saturated at 1.62 V.
xdk bp cz VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xbp1 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xbp2 ITAIL bp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xbp3 CBOOST bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073

* NODE clamp, K = 20
* While INP runs above INN the excess also sinks up to about 20 uA from CLAMP (NODE), so a code
* step that outruns NGATE does not charge NODE, whose charge M0 would later pass on to the
* outputs. At balance cz sits near VSS and the clamp only leaks.
xcl CLAMP cz VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* replica drain pull-down, a quarter of the excess
* At power-up the cascode-bias OTA's input gate couples the replica drain up with VDD, while the
* replica mirror is still off, so that OTA holds VCASC at VSS until NGATE comes up. This pulls the
* replica drain down while INP is high. At full scale it adds at most 0.3 uA to the replica's 2.5 uA,
* a few millivolts on VCASC, and at balance it only leaks.
xrp RPULL cz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends codebias_ota
