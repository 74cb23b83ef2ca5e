* codebias_drive
* Static CMOS switch drive of kit cells sky130_fd_sc_hd: GO = not C, GD = C, one cell for each
* copy's gate net (four for C6, two for C5, one each for C4 to C0, on each side). An on gate sits
* at VSS and an off gate at VDD, so no static current flows.

.subckt codebias_drive VDD VSS C0 C1 C2 C3 C4 C5 C6
+ GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D
+ GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D

* output-side switch gates
xgo0 C0 VSS VSS VDD VDD GO0 sky130_fd_sc_hd__inv_4
xgo1 C1 VSS VSS VDD VDD GO1 sky130_fd_sc_hd__inv_4
xgo2 C2 VSS VSS VDD VDD GO2 sky130_fd_sc_hd__inv_4
xgo3 C3 VSS VSS VDD VDD GO3 sky130_fd_sc_hd__inv_4
xgo4 C4 VSS VSS VDD VDD GO4 sky130_fd_sc_hd__inv_4
xgo5a C5 VSS VSS VDD VDD GO5A sky130_fd_sc_hd__inv_4
xgo5b C5 VSS VSS VDD VDD GO5B sky130_fd_sc_hd__inv_4
xgo6a C6 VSS VSS VDD VDD GO6A sky130_fd_sc_hd__inv_4
xgo6b C6 VSS VSS VDD VDD GO6B sky130_fd_sc_hd__inv_4
xgo6c C6 VSS VSS VDD VDD GO6C sky130_fd_sc_hd__inv_4
xgo6d C6 VSS VSS VDD VDD GO6D sky130_fd_sc_hd__inv_4

* dump-side switch gates
xgd0 C0 VSS VSS VDD VDD GD0 sky130_fd_sc_hd__buf_4
xgd1 C1 VSS VSS VDD VDD GD1 sky130_fd_sc_hd__buf_4
xgd2 C2 VSS VSS VDD VDD GD2 sky130_fd_sc_hd__buf_4
xgd3 C3 VSS VSS VDD VDD GD3 sky130_fd_sc_hd__buf_4
xgd4 C4 VSS VSS VDD VDD GD4 sky130_fd_sc_hd__buf_4
xgd5a C5 VSS VSS VDD VDD GD5A sky130_fd_sc_hd__buf_4
xgd5b C5 VSS VSS VDD VDD GD5B sky130_fd_sc_hd__buf_4
xgd6a C6 VSS VSS VDD VDD GD6A sky130_fd_sc_hd__buf_4
xgd6b C6 VSS VSS VDD VDD GD6B sky130_fd_sc_hd__buf_4
xgd6c C6 VSS VSS VDD VDD GD6C sky130_fd_sc_hd__buf_4
xgd6d C6 VSS VSS VDD VDD GD6D sky130_fd_sc_hd__buf_4
.ends codebias_drive
