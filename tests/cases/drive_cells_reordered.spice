* codebias_drive test library: kit cell names, pins in another order than the kit's
.subckt sky130_fd_sc_hd__inv_2 VPWR Y VGND A
+ VNB VPB
X0 Y A VGND VNB nfet
X1 Y A VPWR VPB pfet
.ends
.subckt sky130_fd_sc_hd__buf_8 X VNB A VPB VGND VPWR
X0 X A VGND VNB nfet
.ends
.subckt sky130_fd_sc_hd__buf_2 VGND A X VPWR VNB VPB
X0 X A VGND VNB nfet
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
