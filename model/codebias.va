// codebias behavioural model

`include "disciplines.vams"

// Every output sinks I_fs/127 times the sum of b_k 2^k (1 + e_k), bent slightly by the arms that end at
// NODE, which conduct (1 - g) times as much as those at DUMP. The code current follows a change with a
// first-order lag tau, and it and the supply current fade out below the supply window. The parameters
// come from block simulations at one corner (tools/model_bench.py), so a model card holds for that
// corner only.
module codebias(VDD, VSS, C0, C1, C2, C3, C4, C5, C6, OUT0, OUT1, OUT2, OUT3);
  inout VDD, VSS, C0, C1, C2, C3, C4, C5, C6, OUT0, OUT1, OUT2, OUT3;
  electrical VDD, VSS, C0, C1, C2, C3, C4, C5, C6, OUT0, OUT1, OUT2, OUT3;

  // full scale and code 0, outputs at v_out
  parameter real i_fs = 19.8e-6 from (0:inf);
  parameter real i_leak = 0 from [0:inf);

  // bit weight errors, relative
  parameter real e0 = 0 from (-1:1);
  parameter real e1 = 0 from (-1:1);
  parameter real e2 = 0 from (-1:1);
  parameter real e3 = 0 from (-1:1);
  parameter real e4 = 0 from (-1:1);
  parameter real e5 = 0 from (-1:1);
  parameter real e6 = 0 from (-1:1);

  // conductance lost by an arm that ends at NODE, relative
  parameter real g = 0 from [0:0.1];

  // output conductance, relative change per volt about v_out
  parameter real lambda = 0;
  parameter real v_out = 0.85;

  // The sinks are not characterised below 0.5 V. The knee only keeps a grounded or reversed output
  // from sinking current.
  parameter real v_knee = 0.05 from (0:inf);

  // supply current at codes 0 and 127
  parameter real idd_0 = 0 from [0:inf);
  parameter real idd_fs = 0 from [0:inf);

  // Supply window. In a 0.1 V/ms ramp of the transistors at code 64 (benches/supply_ramp.sp at
  // vdd = 1.62 V) the outputs reach 1% of their current at 1.62 V at 1.14 V and 98% at 1.52 V at
  // ss_cold, the corner of least headroom. They start at 1.01 V at tt and 0.82 V at ff_hot, which
  // the window does not follow.
  parameter real v_supply_off = 1.15 from (0:inf);
  parameter real v_supply_on = 1.5 from (0:inf);

  // settling time constant of the code current, 0 for none
  parameter real tau = 0 from [0:inf);

  // code current in LSB of i_fs/127, settled through tau
  electrical level;

  real half, b0, b1, b2, b3, b4, b5, b6;
  real code_sum, fs_sum, bend, i_code, lsb;
  real window, supply;

  analog begin
    // code bits
    half = V(VDD, VSS) / 2;
    b0 = V(C0, VSS) > half ? 1 : 0;
    b1 = V(C1, VSS) > half ? 1 : 0;
    b2 = V(C2, VSS) > half ? 1 : 0;
    b3 = V(C3, VSS) > half ? 1 : 0;
    b4 = V(C4, VSS) > half ? 1 : 0;
    b5 = V(C5, VSS) > half ? 1 : 0;
    b6 = V(C6, VSS) > half ? 1 : 0;

    // weighted sums in LSB
    code_sum = b0 * (1 + e0) + 2 * b1 * (1 + e1) + 4 * b2 * (1 + e2) + 8 * b3 * (1 + e3)
             + 16 * b4 * (1 + e4) + 32 * b5 * (1 + e5) + 64 * b6 * (1 + e6);
    fs_sum = (1 + e0) + 2 * (1 + e1) + 4 * (1 + e2) + 8 * (1 + e3)
           + 16 * (1 + e4) + 32 * (1 + e5) + 64 * (1 + e6);

    // NODE-side bend, 1 at code 127
    bend = (1 - g * fs_sum / 128) / (1 - g * code_sum / 128);
    i_code = i_leak + (i_fs - i_leak) * code_sum / fs_sum * bend;

    // smooth step from 0 below v_supply_off to 1 above v_supply_on
    window = min(max((V(VDD, VSS) - v_supply_off) / (v_supply_on - v_supply_off), 0), 1);
    supply = window * window * (3 - 2 * window);

    // first-order settling, tau dV/dt + V = target
    lsb = i_fs / 127;
    I(level) <+ V(level) - supply * i_code / lsb;
    I(level) <+ ddt(tau * V(level));

    // outputs
    I(OUT0, VSS) <+ V(level) * lsb * (1 + lambda * (V(OUT0, VSS) - v_out)) * (1 - exp(-max(V(OUT0, VSS), 0) / v_knee));
    I(OUT1, VSS) <+ V(level) * lsb * (1 + lambda * (V(OUT1, VSS) - v_out)) * (1 - exp(-max(V(OUT1, VSS), 0) / v_knee));
    I(OUT2, VSS) <+ V(level) * lsb * (1 + lambda * (V(OUT2, VSS) - v_out)) * (1 - exp(-max(V(OUT2, VSS), 0) / v_knee));
    I(OUT3, VSS) <+ V(level) * lsb * (1 + lambda * (V(OUT3, VSS) - v_out)) * (1 - exp(-max(V(OUT3, VSS), 0) / v_knee));

    // supply, without the output currents
    I(VDD, VSS) <+ supply * (idd_0 + (idd_fs - idd_0) * code_sum / fs_sum);
  end
endmodule
