* codebias_mirror
* Long-L pfet_01v8 current mirror of equal unit devices (W 16 um, L 8 um), common centroid with the
* reference's own two units. TOP = 8 units, ILEVEL = 1 unit, ITAIL and CTAIL each from a narrow
* long stack.

.subckt codebias_mirror VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK
* top feed, 8 units
* L 8 um for V_A near 38 V, W/L 2 keeps V_SD(sat) near 0.17 V at 2.5 uA
xtop0 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop1 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop2 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop3 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop4 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop5 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop6 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xtop7 TOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* level branch, 1 unit
xlevel ILEVEL PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* OTA tail, about 55 nA
* Two 0.6/16 devices in series: narrow pfets carry far more than W/L says, and w 0.42 at l 20
* gives a model fault (Pclm) at ss.
xtail0 tailmid PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48
xtail1 ITAIL PB tailmid VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48

* cascode-bias OTA tail, the same stack
xctail0 ctailmid PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48
xctail1 CTAIL PB ctailmid VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48

* boost comparator tail, about 2.4 uA
* one unit, 16/8 um: the up-step and down-step pairs share it, 1.2 uA each
xcmp ICMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* park current, about one LSB
* three 2/8 um devices in series, about I_ref/16
xpark0 parkmid0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpark1 parkmid1 PB parkmid0 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpark2 IPARK PB parkmid1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends codebias_mirror
