// Real-number model of the tisra-sigma modulator, clocked as the transistor circuit.
// Both integrators sample in phi1 (clk high) and transfer in phi2 (clk low); the comparator
// strobes x2 at the end of phi2 and its latch holds y through the next clock. States are in
// units of VDD, differential: x1 volts = x1 * VDD across o1p, o1n. With no parameter changed
// the instance is the ideal loop.
`timescale 1ns / 1ps

module tisra_model #(
    parameter real VDD = 3.3,
    parameter real A1 = 0.2,            // Cin1 / Cint1
    parameter real B1 = 0.2,            // Cfb1 / Cint1
    parameter real C2 = 0.625,          // Cin2 / Cint2
    parameter real B2 = 0.25,           // Cfb2 / Cint2
    parameter real LEAK1 = 0.0,         // share of x1 lost a clock (finite OTA gain)
    parameter real LEAK2 = 0.0,
    parameter real SETTLE1 = 0.0,       // share of each transfer step not settled at the end of phi2
    parameter real SETTLE2 = 0.0,
    parameter real GAIN1 = 0.0,         // relative error of int1's input branch
    parameter real BOW1_V = 0.0,        // int1 bow at the input, volts (cubic)
    parameter real OFFSET_V = 0.0,      // input offset, volts differential
    parameter real CMP_OFFSET_V = 0.0,  // comparator offset at x2, volts differential
    parameter real CMP_HYST_V = 0.0,    // comparator hysteresis, full width, volts at x2
    parameter real NOISE_V = 0.0,       // input-referred noise, volts rms differential a sample
    parameter integer SEED = 1,
    parameter real TAP_U = 0.5,         // test-mode input of the divider taps
    parameter real DECISION_NS = 40.0   // clk rising to y
) (
    input  logic       clk,
    input  logic       mod_rst,
    input  logic [1:0] tm,
    input  real        vinp,
    input  real        vinn,
    output logic       y
);

  real x1 = 0.0;
  real x2 = 0.0;
  logic rst_taken = 1'b1;
  logic rst_r = 1'b1;
  logic decision = 1'b0;
  integer seed = SEED;

  initial y = 1'b0;

  function automatic real input_u(logic [1:0] mode, real plus, real minus);
    case (mode)
      2'b00: return (plus - minus) / VDD;
      2'b01: return 0.0;
      2'b10: return TAP_U;
      default: return -TAP_U;
    endcase
  endfunction

  // cubic bow off the chord through u = 0 and +-0.75, largest (BOW1_V) at u = +-0.433
  function automatic real bow(real u);
    return BOW1_V / VDD * (0.5625 * u - u * u * u) / 0.162380;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // strobe at the end of phi2, blocked while rst_r was high through it; then release
  always @(posedge clk) begin
    if (rst_r) begin
      decision = 1'b0;
    end else begin
      decision = (x2 * VDD >= CMP_OFFSET_V + (decision ? -0.5 : 0.5) * CMP_HYST_V);
    end
    y <= #(DECISION_NS) decision;
    if (!rst_taken) rst_r = 1'b0;
  end

  // reset taken at clk falling; transfer in phi2 with the decision of this clock
  always @(negedge clk) begin
    real u, feedback, step1, step2, x1_sampled;
    rst_taken = mod_rst;
    if (mod_rst) rst_r = 1'b1;

    if (rst_r) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      u = input_u(tm, vinp, vinn);
      u = u + (OFFSET_V + NOISE_V * gaussian()) / VDD;
      u = u * (1.0 + GAIN1) + bow(u);
      feedback = decision ? 1.0 : -1.0;
      x1_sampled = x1;

      step1 = A1 * u - B1 * feedback - LEAK1 * x1;
      step2 = C2 * x1_sampled - B2 * feedback - LEAK2 * x2;
      x1 = x1 + step1 * (1.0 - SETTLE1);
      x2 = x2 + step2 * (1.0 - SETTLE2);
    end
  end

endmodule
