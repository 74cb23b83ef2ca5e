// codebias switch drive testbench

`timescale 1ns / 1ps

module codebias_drive_tb;

  // gate-net pairs: the 4-bit copy's arms 0 to 3, then the whole copies
  localparam int PAIRS = 11;
  localparam int OUTPUTS = 2 * PAIRS + 2;
  localparam int COPIES = 8;
  localparam int FULL_SCALE = 128;

  string pair_name [PAIRS];
  int    pair_bit  [PAIRS];
  bit    pair_arm  [PAIRS];

  // fill the pair table: net suffix, code bit, arm of the 4-bit copy or whole copy
  // Fill it element by element because Icarus 12 cannot assign a whole array.
  task automatic describe(input int pair, input string name, input int code_bit, input bit arm);
    pair_name[pair] = name;
    pair_bit[pair] = code_bit;
    pair_arm[pair] = arm;
  endtask

  task automatic fill_table();
    describe(0, "0", 0, 1);
    describe(1, "1", 1, 1);
    describe(2, "2", 2, 1);
    describe(3, "3", 3, 1);
    describe(4, "4", 4, 0);
    describe(5, "5A", 5, 0);
    describe(6, "5B", 5, 0);
    describe(7, "6A", 6, 0);
    describe(8, "6B", 6, 0);
    describe(9, "6C", 6, 0);
    describe(10, "6D", 6, 0);
  endtask

  logic [6:0] code;
  logic       driven;
  wire  [6:0] pins = driven ? code : 7'bz;

  wire GO0, GO1, GO2, GO3, GO4, GO5A, GO5B, GO6A, GO6B, GO6C, GO6D;
  wire GD0, GD1, GD2, GD3, GD4, GD5A, GD5B, GD6A, GD6B, GD6C, GD6D;
  wire ZERO, ZEROB;

  codebias_drive dut (
    .C0(pins[0]), .C1(pins[1]), .C2(pins[2]), .C3(pins[3]),
    .C4(pins[4]), .C5(pins[5]), .C6(pins[6]),
    .GO0(GO0), .GO1(GO1), .GO2(GO2), .GO3(GO3), .GO4(GO4), .GO5A(GO5A), .GO5B(GO5B),
    .GO6A(GO6A), .GO6B(GO6B), .GO6C(GO6C), .GO6D(GO6D),
    .GD0(GD0), .GD1(GD1), .GD2(GD2), .GD3(GD3), .GD4(GD4), .GD5A(GD5A), .GD5B(GD5B),
    .GD6A(GD6A), .GD6B(GD6B), .GD6C(GD6C), .GD6D(GD6D),
    .ZERO(ZERO), .ZEROB(ZEROB)
  );

  // gate nets in pair order
  wire [PAIRS-1:0] go = {GO6D, GO6C, GO6B, GO6A, GO5B, GO5A, GO4, GO3, GO2, GO1, GO0};
  wire [PAIRS-1:0] gd = {GD6D, GD6C, GD6B, GD6A, GD5B, GD5A, GD4, GD3, GD2, GD1, GD0};

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  // share of TOP that a pair steers, in LSB
  // Every copy takes an eighth of TOP. Along the 4-bit copy each arm takes half of what reaches
  // its node, from arm 3 down, and the termination takes the last LSB to DUMP.
  function automatic real pair_share(input int pair);
    real reaching;
    reaching = real'(FULL_SCALE) / COPIES;
    if (!pair_arm[pair])
      return reaching;
    for (int arm = 3; arm > pair_bit[pair]; arm--)
      reaching = reaching / 2;
    return reaching / 2;
  endfunction

  // x or z on one bit
  // Test each bit against 0 and 1 because Icarus 13's $isunknown on a concatenation of
  // automatic arguments reads 1 for defined bits.
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // steering of one pair by its two pfet switches, on with the gate low
  function automatic string steering(input logic go_gate, input logic gd_gate);
    if (unknown(go_gate) || unknown(gd_gate))
      return "unknown";
    if (!go_gate && gd_gate)
      return "NODE";
    if (go_gate && !gd_gate)
      return "DUMP";
    if (!go_gate && !gd_gate)
      return "both";
    return "neither";
  endfunction

  // count x or z bits on every output
  task automatic sample_unknowns(input string when);
    checks += 2;
    if (unknown(ZERO)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: ZERO is %b", when, ZERO);
    end
    if (unknown(ZEROB)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: ZEROB is %b", when, ZEROB);
    end
    for (int i = 0; i < PAIRS; i++) begin
      checks += 2;
      if (unknown(go[i])) begin
        unknown_outputs++;
        $display("UNKNOWN %s: GO%s is %b", when, pair_name[i], go[i]);
      end
      if (unknown(gd[i])) begin
        unknown_outputs++;
        $display("UNKNOWN %s: GD%s is %b", when, pair_name[i], gd[i]);
      end
    end
  endtask

  // check one code-0 flag
  task automatic check_flag(input int value, input string name, input logic flag,
                            input logic expected);
    checks++;
    if (flag !== expected) begin
      failures++;
      $display("FAIL code %0d net %s: got %b, expected %b", value, name, flag, expected);
    end
  endtask

  // check every drive, pair, NODE's current and the code-0 flags at one code
  task automatic check_code(input int value);
    logic expected_go;
    logic expected_gd;
    string path;
    real node_lsb;

    node_lsb = 0.0;
    for (int i = 0; i < PAIRS; i++) begin
      expected_gd = value[pair_bit[i]];
      expected_go = !expected_gd;

      checks++;
      if (go[i] !== expected_go) begin
        failures++;
        $display("FAIL code %0d net GO%s: got %b, expected %b", value, pair_name[i], go[i],
                 expected_go);
      end

      checks++;
      if (gd[i] !== expected_gd) begin
        failures++;
        $display("FAIL code %0d net GD%s: got %b, expected %b", value, pair_name[i], gd[i],
                 expected_gd);
      end

      path = steering(go[i], gd[i]);
      checks++;
      if (path != "NODE" && path != "DUMP") begin
        failures++;
        $display("FAIL code %0d nets GO%s/GD%s: not complementary (%b/%b), steered to %s", value,
                 pair_name[i], pair_name[i], go[i], gd[i], path);
      end

      // Count a pair steered to both as half its share, since its two switches are equal.
      if (path == "NODE")
        node_lsb += pair_share(i);
      else if (path == "both")
        node_lsb += pair_share(i) / 2;
    end

    checks++;
    if (node_lsb != value) begin
      failures++;
      $display("FAIL code %0d net NODE: current %0g LSB, expected %0d LSB", value, node_lsb, value);
    end

    // code-0 decode
    check_flag(value, "ZERO", ZERO, value == 0);
    check_flag(value, "ZEROB", ZEROB, value != 0);

    unknown_outputs += unknown_count();
  endtask

  // count unknown outputs without judging them
  function automatic int unknown_count();
    int count = unknown(ZERO) + unknown(ZEROB);
    for (int i = 0; i < PAIRS; i++)
      count += unknown(go[i]) + unknown(gd[i]);
    return count;
  endfunction

  initial begin
    fill_table();
    driven = 1'b0;
    code = 'x;

    // leave the inputs undriven, then drive them unknown
    #5;
    $display("logic: inputs undriven, %0d of %0d outputs unknown", unknown_count(), OUTPUTS);
    driven = 1'b1;
    #5;
    $display("logic: inputs driven unknown, %0d of %0d outputs unknown", unknown_count(), OUTPUTS);

    // first defined inputs, sampled just after they settle
    $display("logic: first defined code at %0.0f ns", $realtime);
    code = 7'd0;
    #0.001 sample_unknowns("1 ps after the first code");
    #0.009 sample_unknowns("10 ps after the first code");
    #0.090 sample_unknowns("100 ps after the first code");
    #0.900 sample_unknowns("1 ns after the first code");

    // every code, checked 1 ns after it is applied
    $display("logic: sweeping %0d codes", FULL_SCALE);
    for (int value = 0; value < FULL_SCALE; value++) begin
      code = value[6:0];
      #1 check_code(value);
      if (value % 32 == 31)
        $display("logic: codes up to %0d checked, %0d failures so far", value, failures);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
