* codebias_ladder
* 7-bit MOSFET-only R-2R current divider (Vittoz, "Passive and Parasitic Devices in CMOS",
* sections "MOS transistor operated as a pseudo-resistor" and "Example of application: R-2R D/A
* converter"). Each R is one unit pfet_01v8_lvt, each 2R arm one unit plus its on switch, sized as a unit.
* Every gate of the ladder and every on switch sits at VG, all in one well, so the split is exact in
* any inversion region while NODE and DUMP stay past the drain-end pinch-off.
*
* Unit: W 48 um, L 9.6 um (461 um2). W/L 5 gives about 0.4 V of source-end overdrive at 20 uA, and
* the area holds the unit's threshold sigma near 0.24%, so the MSB split stays near 0.12% sigma.
* Switches are sized as the second half of their 2R. In the kit's BSIM4 cards a unit pseudo-resistor
* does not split current exactly as its R-2R prototype: the source-referenced model misses the
* superposition by 1 to 13% a stage, worst where a stage runs near weak inversion. Each arm's switch
* width is therefore trimmed at tt, 27 C, by python3 tools/ladder_trim.py (45.34 to 52.79 um against
* the 48 um unit), which brings the weights within 0.02 LSB there. The same trims leave -0.4 LSB at
* ss_cold and +0.7 LSB at ff_hot.

.subckt codebias_ladder TOP NODE DUMP VG WELL GO0 GO1 GO2 GO3 GO4 GO5 GO6 GD0 GD1 GD2 GD3 GD4 GD5 GD6

* bit 6 arm (MSB), half of TOP; switches trimmed to 45.34 um
xarm6 a6 VG TOP WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo6 NODE GO6 a6 WELL sky130_fd_pr__pfet_01v8_lvt w=45.34 l=9.6 ad=13.149 as=13.149 pd=91.26 ps=91.26 nrd=0.003 nrs=0.003
xgd6 DUMP GD6 a6 WELL sky130_fd_pr__pfet_01v8_lvt w=45.34 l=9.6 ad=13.149 as=13.149 pd=91.26 ps=91.26 nrd=0.003 nrs=0.003
* series R to the next bit
xser6 n5 VG TOP WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* bit 5 arm, 32/128 of TOP; switches trimmed to 46.63 um
xarm5 a5 VG n5 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo5 NODE GO5 a5 WELL sky130_fd_pr__pfet_01v8_lvt w=46.63 l=9.6 ad=13.523 as=13.523 pd=93.84 ps=93.84 nrd=0.003 nrs=0.003
xgd5 DUMP GD5 a5 WELL sky130_fd_pr__pfet_01v8_lvt w=46.63 l=9.6 ad=13.523 as=13.523 pd=93.84 ps=93.84 nrd=0.003 nrs=0.003
* series R to the next bit
xser5 n4 VG n5 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* bit 4 arm, 16/128 of TOP; switches trimmed to 48.74 um
xarm4 a4 VG n4 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo4 NODE GO4 a4 WELL sky130_fd_pr__pfet_01v8_lvt w=48.74 l=9.6 ad=14.135 as=14.135 pd=98.06 ps=98.06 nrd=0.003 nrs=0.003
xgd4 DUMP GD4 a4 WELL sky130_fd_pr__pfet_01v8_lvt w=48.74 l=9.6 ad=14.135 as=14.135 pd=98.06 ps=98.06 nrd=0.003 nrs=0.003
* series R to the next bit
xser4 n3 VG n4 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* bit 3 arm, 8/128 of TOP; switches trimmed to 51.17 um
xarm3 a3 VG n3 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo3 NODE GO3 a3 WELL sky130_fd_pr__pfet_01v8_lvt w=51.17 l=9.6 ad=14.839 as=14.839 pd=102.92 ps=102.92 nrd=0.003 nrs=0.003
xgd3 DUMP GD3 a3 WELL sky130_fd_pr__pfet_01v8_lvt w=51.17 l=9.6 ad=14.839 as=14.839 pd=102.92 ps=102.92 nrd=0.003 nrs=0.003
* series R to the next bit
xser3 n2 VG n3 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* bit 2 arm, 4/128 of TOP; switches trimmed to 52.79 um
xarm2 a2 VG n2 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo2 NODE GO2 a2 WELL sky130_fd_pr__pfet_01v8_lvt w=52.79 l=9.6 ad=15.309 as=15.309 pd=106.16 ps=106.16 nrd=0.003 nrs=0.003
xgd2 DUMP GD2 a2 WELL sky130_fd_pr__pfet_01v8_lvt w=52.79 l=9.6 ad=15.309 as=15.309 pd=106.16 ps=106.16 nrd=0.003 nrs=0.003
* series R to the next bit
xser2 n1 VG n2 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* bit 1 arm, 2/128 of TOP; switches trimmed to 52.15 um
xarm1 a1 VG n1 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo1 NODE GO1 a1 WELL sky130_fd_pr__pfet_01v8_lvt w=52.15 l=9.6 ad=15.123 as=15.123 pd=104.88 ps=104.88 nrd=0.003 nrs=0.003
xgd1 DUMP GD1 a1 WELL sky130_fd_pr__pfet_01v8_lvt w=52.15 l=9.6 ad=15.123 as=15.123 pd=104.88 ps=104.88 nrd=0.003 nrs=0.003
* series R to the next bit
xser1 n0 VG n1 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* bit 0 arm, 1/128 of TOP; switches untrimmed, the reference of the trims
xarm0 a0 VG n0 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgo0 NODE GO0 a0 WELL sky130_fd_pr__pfet_01v8_lvt w=48.0 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
xgd0 DUMP GD0 a0 WELL sky130_fd_pr__pfet_01v8_lvt w=48.0 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003

* termination 2R, takes the last 1/128 to DUMP
xterm t0 VG n0 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
* always-on switch, a unit so the termination matches an arm
xtsw DUMP VG t0 WELL sky130_fd_pr__pfet_01v8_lvt w=48 l=9.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.003 nrs=0.003
.ends codebias_ladder
