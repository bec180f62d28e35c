// Model testbench: one count window as the sequencer makes it, from reset.
// mod_rst falls just after posedge 8 (k); y is counted at posedges k+3 to k+130 and must
// read 0 before that.
`timescale 1ns / 1ps
`ifndef MODEL_PARAMS
`define MODEL_PARAMS .VDD(3.3)
`endif

module tb_window;
  localparam real PERIOD_NS = 4000.0;
  localparam integer RELEASE = 8;

  logic clk = 1'b0;
  logic mod_rst = 1'b1;
  logic [1:0] tm;
  real vinp, vinn, u;
  logic y;
  integer mode, ones, edge_count, early_ones;
  logic first_decision;

  tisra_model #(`MODEL_PARAMS) dut (.clk, .mod_rst, .tm, .vinp, .vinn, .y);

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("tm=%d", mode)) mode = 1;
    if (!$value$plusargs("u=%f", u)) u = 0.0;
    tm = mode[1:0];
    vinp = dut.VDD * (1.0 + u) / 2.0;
    vinn = dut.VDD * (1.0 - u) / 2.0;
    ones = 0;
    early_ones = 0;
    edge_count = 0;
  end

  always @(posedge clk) begin
    // no decision before posedge k+2, so y reads 0 up to and at it
    if (edge_count <= RELEASE + 2 && y !== 1'b0) early_ones += 1;
    if (edge_count == RELEASE + 3) first_decision = y;
    if (edge_count >= RELEASE + 3 && edge_count <= RELEASE + 130) begin
      if (y !== 1'b0 && y !== 1'b1) $fatal(1, "y is %b at posedge %0d", y, edge_count);
      ones += y;
    end
    if (edge_count == RELEASE) #20 mod_rst <= 1'b0;
    if (edge_count == RELEASE + 130) begin
      $display("early_ones = %0d", early_ones);
      $display("first_decision = %b", first_decision);
      $display("ones = %0d", ones);
      $finish;
    end
    edge_count <= edge_count + 1;
  end
endmodule
