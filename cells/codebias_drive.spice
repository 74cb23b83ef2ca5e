* codebias_drive
* Static CMOS switch drive of kit cells sky130_fd_sc_hd: GO_k = not C_k (inv_1), GD_k = C_k (buf_1).
* An on gate sits at VSS and an off gate at VDD, so no static current flows.

.subckt codebias_drive VDD VSS C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5 GO6 GD0 GD1 GD2 GD3 GD4 GD5 GD6
* output-side switch gates
xgo0 C0 VSS VSS VDD VDD GO0 sky130_fd_sc_hd__inv_1
xgo1 C1 VSS VSS VDD VDD GO1 sky130_fd_sc_hd__inv_1
xgo2 C2 VSS VSS VDD VDD GO2 sky130_fd_sc_hd__inv_1
xgo3 C3 VSS VSS VDD VDD GO3 sky130_fd_sc_hd__inv_1
xgo4 C4 VSS VSS VDD VDD GO4 sky130_fd_sc_hd__inv_1
xgo5 C5 VSS VSS VDD VDD GO5 sky130_fd_sc_hd__inv_1
xgo6 C6 VSS VSS VDD VDD GO6 sky130_fd_sc_hd__inv_1

* dump-side switch gates
xgd0 C0 VSS VSS VDD VDD GD0 sky130_fd_sc_hd__buf_1
xgd1 C1 VSS VSS VDD VDD GD1 sky130_fd_sc_hd__buf_1
xgd2 C2 VSS VSS VDD VDD GD2 sky130_fd_sc_hd__buf_1
xgd3 C3 VSS VSS VDD VDD GD3 sky130_fd_sc_hd__buf_1
xgd4 C4 VSS VSS VDD VDD GD4 sky130_fd_sc_hd__buf_1
xgd5 C5 VSS VSS VDD VDD GD5 sky130_fd_sc_hd__buf_1
xgd6 C6 VSS VSS VDD VDD GD6 sky130_fd_sc_hd__buf_1
.ends codebias_drive
