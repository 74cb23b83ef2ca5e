// codebias_drive test netlist: GO from an inverter, GD from a buffer, one of each a net, and
// the code-0 decode from two NOR gates
module codebias_drive (C0, C1, C2, C3, C4, C5, C6,
    GD0, GD1, GD2, GD3, GD4, GD5A, GD5B, GD6A, GD6B, GD6C, GD6D,
    GO0, GO1, GO2, GO3, GO4, GO5A, GO5B, GO6A, GO6B, GO6C, GO6D,
    ZERO, ZEROB);
 input C0;
 input C1;
 input C2;
 input C3;
 input C4;
 input C5;
 input C6;
 output GO0;
 output GO1;
 output GO2;
 output GO3;
 output GO4;
 output GO5A;
 output GO5B;
 output GO6A;
 output GO6B;
 output GO6C;
 output GO6D;
 output GD0;
 output GD1;
 output GD2;
 output GD3;
 output GD4;
 output GD5A;
 output GD5B;
 output GD6A;
 output GD6B;
 output GD6C;
 output GD6D;
 output ZERO;
 output ZEROB;
 wire code6;
 wire low_clear;
 wire high_clear;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__buf_2 input7 (.A(C6),
    .X(code6));
 sky130_fd_sc_hd__inv_2 go0 (.A(C0), .Y(GO0));
 sky130_fd_sc_hd__buf_8 gd0 (.X(GD0), .A(C0));
 sky130_fd_sc_hd__inv_2 go1 (.A(C1), .Y(GO1));
 sky130_fd_sc_hd__buf_8 gd1 (.X(GD1), .A(C1));
 sky130_fd_sc_hd__inv_2 go2 (.A(C2), .Y(GO2));
 sky130_fd_sc_hd__buf_8 gd2 (.X(GD2), .A(C2));
 sky130_fd_sc_hd__inv_2 go3 (.A(C3), .Y(GO3));
 sky130_fd_sc_hd__buf_8 gd3 (.X(GD3), .A(C3));
 sky130_fd_sc_hd__inv_2 go4 (.A(C4), .Y(GO4));
 sky130_fd_sc_hd__buf_8 gd4 (.X(GD4), .A(C4));
 sky130_fd_sc_hd__inv_2 go5a (.A(C5), .Y(GO5A));
 sky130_fd_sc_hd__buf_8 gd5a (.X(GD5A), .A(C5));
 sky130_fd_sc_hd__inv_2 go5b (.A(C5), .Y(GO5B));
 sky130_fd_sc_hd__buf_8 gd5b (.X(GD5B), .A(C5));
 sky130_fd_sc_hd__inv_2 go6a (.A(code6), .Y(GO6A));
 sky130_fd_sc_hd__buf_8 gd6a (.X(GD6A), .A(code6));
 sky130_fd_sc_hd__inv_2 go6b (.A(code6), .Y(GO6B));
 sky130_fd_sc_hd__buf_8 gd6b (.X(GD6B), .A(code6));
 sky130_fd_sc_hd__inv_2 go6c (.A(code6), .Y(GO6C));
 sky130_fd_sc_hd__buf_8 gd6c (.X(GD6C), .A(code6));
 sky130_fd_sc_hd__inv_2 go6d (.A(code6), .Y(GO6D));
 sky130_fd_sc_hd__buf_8 gd6d (.X(GD6D), .A(code6));
 sky130_fd_sc_hd__nor4_1 low (.A(C0), .B(C1), .C(C2), .D(C3), .Y(low_clear));
 sky130_fd_sc_hd__nor3_1 high (.A(C4), .B(C5), .C(code6), .Y(high_clear));
 sky130_fd_sc_hd__and2_1 zero (.A(low_clear), .B(high_clear), .X(ZERO));
 sky130_fd_sc_hd__nand2_1 zerob (.A(low_clear), .B(high_clear), .Y(ZEROB));
endmodule
