* codebias_navgn
* VGN loop: a 5T OTA with a pfet_01v8 input pair and nfet_01v8 mirror load, which holds the split's
* common source SN at NODE by driving VGN, the common gate of the sixteen split units and their
* cascodes in codebias_nasplit. SN follows VGN (the units are a source follower on the branch's
* fixed current), so the loop is the cascode-bias loop of codebias with SN in the replica drain's
* place. The split's gates, several pF, set its dominant pole. The OTA's tail is ITAIL (the core's
* CTAIL) multiplied eight times through a local nfet and pfet mirror.

.subckt codebias_navgn VDD VSS NODE SENSE VGN ITAIL
* tail multiplier, ITAIL into an nfet diode, eight times ITAIL out of the pfet units
* The 55 nA of ITAIL alone slewed VGN's 13 pF at 4 mV/us, so VGN took about 100 us to come up
* after a supply ramp. Eight times that brings it up from VSS within 20 us at every corner and adds
* 0.5 uA of supply. The pair's gm grows with it, and the crossing (55 to 80 kHz) still sits well
* below SN's pole at code 1. Long nfets keep the 1:1 copy of ITAIL independent of the drain level.
xtn ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtm tailgate ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd tailgate tailgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpt tail tailgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=8 m=8

* input pair, well at VDD
* INP (NODE) drives the load's diode side, so VGN rises while SN sits below NODE. The well at VDD
* raises the pair's V_SG, so the tail clears VGN at its highest. Its offset moves SN against NODE,
* which changes the branch's V_DS against M0's and so full scale only: 40 um2 a device.
xp1 dx NODE tail VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xp2 VGN SENSE tail VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* mirror load
* long L for gain, as in the generator's OTAs
xn1 dx dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xn2 VGN dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
.ends codebias_navgn
