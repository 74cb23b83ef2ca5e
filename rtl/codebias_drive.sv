// codebias switch drive

// An on switch has its gate at VSS, so a set code bit pulls the copy's GO net low (arms to NODE)
// and drives its GD net high (dump switches off). ZERO is asserted at code 0 only, and ZEROB at
// every other code.
module codebias_drive (
  input  logic C0, C1, C2, C3, C4, C5, C6,
  output logic GO0, GO1, GO2, GO3, GO4, GO5A, GO5B, GO6A, GO6B, GO6C, GO6D,
  output logic GD0, GD1, GD2, GD3, GD4, GD5A, GD5B, GD6A, GD6B, GD6C, GD6D,
  output logic ZERO, ZEROB
);

  // 4-bit copy, one arm a bit
  assign GO0 = ~C0;
  assign GO1 = ~C1;
  assign GO2 = ~C2;
  assign GO3 = ~C3;
  assign GD0 = C0;
  assign GD1 = C1;
  assign GD2 = C2;
  assign GD3 = C3;

  // whole copies: one for C4, two for C5, four for C6
  assign GO4  = ~C4;
  assign GO5A = ~C5;
  assign GO5B = ~C5;
  assign GO6A = ~C6;
  assign GO6B = ~C6;
  assign GO6C = ~C6;
  assign GO6D = ~C6;
  assign GD4  = C4;
  assign GD5A = C5;
  assign GD5B = C5;
  assign GD6A = C6;
  assign GD6B = C6;
  assign GD6C = C6;
  assign GD6D = C6;

  // code-0 decode
  assign ZEROB = C0 | C1 | C2 | C3 | C4 | C5 | C6;
  assign ZERO  = ~ZEROB;

endmodule
