* codebias_ota
* Five-transistor OTA (pfet_01v8_hvt input pair, nfet_01v8 mirror load) with an up-slew boost, a
* NODE clamp and a down-step pass device: a small pfet comparator on the same inputs lets a current
* through an excess diode once INP runs above INN, and mirrors add a multiple of it to this tail
* and the cascode-bias OTA's, and at a larger error sink the code step's excess from NODE. A second
* pair on the comparator's tail does the same once INP runs below INN, into a pass device from OUT
* to CLAMP (NODE). INP drives the device on the load's diode side, so OUT rises with INP.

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

* boost comparator, hvt like the input pair for the same headroom
* One device on INP against two on INN, so its outputs slew a few V/us into the clamp and boost
* gates and catch NODE within tens of nanoseconds of a large up-step. The down-step pair below
* shares the 2.4 uA tail: once INP is well above INN these three carry what they did on their own
* 1.2 uA, and at balance about 7% more.
xc1 ca INP ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xc2 cz INN ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xc3 cy INN ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073

* the comparator's n-well, around all five devices
xcwell VSS ICMP sky130_fd_pr__model__parasitic__diode_pd2nw area=150 perim=50

* comparator loads
* cz's side sinks twice the INP side's current and cy's six times it, so the boost (cz) starts
* once INP is n UT ln 4 above INN and the clamp (cy) only at n UT ln 12. At balance both sit near
* VSS. The clamp's higher threshold leaves the boost at full strength while the clamp holds NODE,
* also when the code current is a single LSB, and the boost's threshold sits above the loop's own
* overshoot after a step, so the boost does not turn on and off around the settled point.
xd1 ca ca VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd2 cz ca VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=2 m=2
xd3 cy ca VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=6 m=6

* excess diodes
xdz cz cz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdy cy cy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* tail boosts, K = 3 into this tail and 0.375 into the cascode-bias OTA's (CBOOST)
* The pfets are wide for a low V_SG at 2 uA, so the mirror into the tail, near 1.4 V, stays
* saturated at 1.62 V. The cascode-bias OTA doubles what CBOOST carries, so its boosted tail is
* 0.75 times the excess, as it was on its own 55 nA. Twice that slowed the large steps up at fs_cold
* by 0.2 us, and with none VCASC lagged the start-up so far that the outputs did not settle.
xdk bp cz VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xbp1 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xbp2 ITAIL bp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xbp3 CBOOST bp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* NODE clamp, K = 40
* While INP runs above INN by more than n UT ln 12 the clamp sinks up to about 20 uA from CLAMP
* (NODE), so a code step that outruns NGATE does not charge NODE, whose charge M0 would later pass
* on to the outputs. At balance cy sits near VSS and the clamp only leaks.
xcl CLAMP cy VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725

* replica drain pull-down, a quarter of the excess
* At power-up the cascode-bias OTA's input gate couples the replica drain up with VDD, while the
* replica mirror is still off, so that OTA holds VCASC at VSS until NGATE comes up. This pulls the
* replica drain down while INP is high. At full scale it adds at most 0.3 uA to the replica's 2.5 uA,
* a few millivolts on VCASC, and at balance it only leaks.
xrp RPULL cz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* tail that follows the code
* A 5/2 um replica of an M0 unit on OUT (NGATE) carries an eighth of M0's current, and a 1:16
* mirror adds a sixteenth of that to the tail. The loop's gm then grows with the code as M0's does,
* so its crossing rises with the second pole from code 1 (1.2 nA, nothing changed) to full scale
* (about 0.15 uA), and the residue that the boost leaves after a large step settles within a few
* microseconds. The cascode-bias OTA keeps its fixed tail, because its offset moves with its tail
* and that bent the output ratio over the codes.
xtr tr OUT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xtd tr tr VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtm ITAIL tr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* down-step pair on the comparator's tail
* 8/1 um on INN into a diode against 6/1 um on INP, loaded with twice the INN side's current, so
* the pass starts once INP is n UT ln(8/3) below INN: 49 mV at tt and 41 mV at fs_cold at 1 nA of
* pass current, 4 mV sigma over 30 mismatch draws. A higher threshold (64 mV) held NODE so far
* below VREF after a step down that the OTA's own slew pulled OUT 0.26 LSB under code 1 at fs_cold.
xc4 cb INN ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xc6 cv INP ICMP ICMP sky130_fd_pr__pfet_01v8_hvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
xe1 cb cb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xe3 cv cb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=2 m=2

* pass excess diode, source at NODE
* Its source sits on CLAMP like the pass device's, so the pass carries 40 times the excess at any
* NODE level. At balance cv sits near VSS, 0.18 V under the pass device's source.
xdv cv cv CLAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pass filter, about 0.5 pF MIM
* Holds the pass off for about half a microsecond. The up clamp pulls NODE 60 to 80 mV under VREF
* for about 0.1 us at code 16, and without this the pass answered each dip and the two sides kept
* NODE swinging by 0.3 V at 2 MHz (fs_cold).
xccv cv VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* down-step pass, K = 40, OUT to CLAMP
* A step down must take Cc times the fall of OUT (about 2 pC from code 127 to 1) into NODE, and the
* ladder's single LSB at code 1 needs over 10 us for that. The pass moves the charge from OUT
* straight to NODE, which lowers OUT and refills NODE in one path. A tail boost for NODE below
* VREF ran away instead: its own Miller current held NODE down and the boost on until OUT was
* 0.27 V under its code-1 level (the 16 to 1 step).
xpd OUT cv CLAMP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
.ends codebias_ota
