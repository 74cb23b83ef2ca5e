* codebias_drive
* Static CMOS switch drive of kit cells sky130_fd_sc_hd: GO = not C, GD = C, one buf_8 for each
* copy's gate net (four for C6, two for C5, one each for C4 to C0, on each side). An on gate sits
* at VSS and an off gate at VDD, so no static current flows.
* A net of five switch gates of 10/20 um loads its driver with 1.6 to 1.75 pF on and 1.9 to 2.4 pF
* off over tt, ss_cold and ff_hot (benches/gate_load.sp), before wiring.
* No kit inverter is rated for that (clkinv_16 takes 1.15 pF at ss, -40 C, 1.60 V), while buf_8 to
* buf_16 are characterised to 5 pF at the tt, ss -40 C 1.60 V and ff 100 C 1.95 V libraries (buf_6
* to 0.36 pF at ss), so every net has its own buf_8, the smallest buffer rated for the load, and GO
* takes its inversion from one inv_2 a bit ahead of the buffers.

.subckt codebias_drive VDD VSS C0 C1 C2 C3 C4 C5 C6
+ GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D
+ GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D

* inverted code bits
xinv0 C0 VSS VSS VDD VDD CN0 sky130_fd_sc_hd__inv_2
xinv1 C1 VSS VSS VDD VDD CN1 sky130_fd_sc_hd__inv_2
xinv2 C2 VSS VSS VDD VDD CN2 sky130_fd_sc_hd__inv_2
xinv3 C3 VSS VSS VDD VDD CN3 sky130_fd_sc_hd__inv_2
xinv4 C4 VSS VSS VDD VDD CN4 sky130_fd_sc_hd__inv_2
xinv5 C5 VSS VSS VDD VDD CN5 sky130_fd_sc_hd__inv_2
xinv6 C6 VSS VSS VDD VDD CN6 sky130_fd_sc_hd__inv_2

* output-side switch gates
xgo0 CN0 VSS VSS VDD VDD GO0 sky130_fd_sc_hd__buf_8
xgo1 CN1 VSS VSS VDD VDD GO1 sky130_fd_sc_hd__buf_8
xgo2 CN2 VSS VSS VDD VDD GO2 sky130_fd_sc_hd__buf_8
xgo3 CN3 VSS VSS VDD VDD GO3 sky130_fd_sc_hd__buf_8
xgo4 CN4 VSS VSS VDD VDD GO4 sky130_fd_sc_hd__buf_8
xgo5a CN5 VSS VSS VDD VDD GO5A sky130_fd_sc_hd__buf_8
xgo5b CN5 VSS VSS VDD VDD GO5B sky130_fd_sc_hd__buf_8
xgo6a CN6 VSS VSS VDD VDD GO6A sky130_fd_sc_hd__buf_8
xgo6b CN6 VSS VSS VDD VDD GO6B sky130_fd_sc_hd__buf_8
xgo6c CN6 VSS VSS VDD VDD GO6C sky130_fd_sc_hd__buf_8
xgo6d CN6 VSS VSS VDD VDD GO6D sky130_fd_sc_hd__buf_8

* dump-side switch gates
xgd0 C0 VSS VSS VDD VDD GD0 sky130_fd_sc_hd__buf_8
xgd1 C1 VSS VSS VDD VDD GD1 sky130_fd_sc_hd__buf_8
xgd2 C2 VSS VSS VDD VDD GD2 sky130_fd_sc_hd__buf_8
xgd3 C3 VSS VSS VDD VDD GD3 sky130_fd_sc_hd__buf_8
xgd4 C4 VSS VSS VDD VDD GD4 sky130_fd_sc_hd__buf_8
xgd5a C5 VSS VSS VDD VDD GD5A sky130_fd_sc_hd__buf_8
xgd5b C5 VSS VSS VDD VDD GD5B sky130_fd_sc_hd__buf_8
xgd6a C6 VSS VSS VDD VDD GD6A sky130_fd_sc_hd__buf_8
xgd6b C6 VSS VSS VDD VDD GD6B sky130_fd_sc_hd__buf_8
xgd6c C6 VSS VSS VDD VDD GD6C sky130_fd_sc_hd__buf_8
xgd6d C6 VSS VSS VDD VDD GD6D sky130_fd_sc_hd__buf_8
.ends codebias_drive
