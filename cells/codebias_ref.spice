* codebias_ref
* Beta multiplier: nfet_01v8 pair 8:1 in weak inversion, res_high_po degeneration under the
* 8-unit side, pfet_01v8 1:1 mirror with its diode on PB. Start-up injects into PB only while
* the reference is off.

.subckt codebias_ref VDD VSS PB

* pfet mirror
* exactly the generator's mirror unit (W 16 um, L 8 um), so every output ratio holds
xp1 NG PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
* diode on PB, same unit
xp2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* nfet pair, unit side
* W/L 20 keeps 2.5 uA near weak inversion, L 1 um to hold down DIBL between unlike drains
xn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* nfet pair, K side
* eight separate units for K = 8, each with its own mismatch draw
xk0 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk1 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk2 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk3 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk4 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk5 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk6 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xk7 PB NG RTOP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* degeneration
* four 13.8 um segments, about 27.9 kohm, set I_ref = V(RTOP)/R
xr0 RTOP R1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xr1 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xr2 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.8
xr3 R3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13.8

* start-up pull-up
* four 0.6/16 pfets in series keep the sense charge current to 0.12 to 0.34 uA over the corners
xu0 U1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48
xu1 U2 VSS U1 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48
xu2 U3 VSS U2 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48
xu3 SENSE VSS U3 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48 nrs=0.48

* start-up sense discharge
* half a unit on NG sinks about 1.2 uA once running, several times the pull-up, so SENSE sits under 10 mV
xs2 SENSE NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* start-up injection
* narrow and long for leakage near 10 pA at ff_hot, yet still tens of uA into PB while SENSE is high
xs1 PB SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* PB wire estimate, not a device
cwire_pb PB VSS 50f
.ends codebias_ref
