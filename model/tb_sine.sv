// Model testbench: sine at the external input from reset, decisions written one a clock.
`timescale 1ns / 1ps
`ifndef MODEL_PARAMS
`define MODEL_PARAMS .VDD(3.3)
`endif

module tb_sine;
  localparam real PERIOD_NS = 4000.0;

  logic clk = 1'b0;
  logic mod_rst = 1'b1;
  logic [1:0] tm = 2'b00;
  real vinp, vinn;
  logic y;
  real vdd_model, amplitude, dbfs, phase;
  integer clocks, skip, cycles, file, k, ones;
  string path;

  tisra_model #(`MODEL_PARAMS) dut (.clk, .mod_rst, .tm, .vinp, .vinn, .y);

  always #(PERIOD_NS / 2) clk = ~clk;

  // input moves in mid phi2, away from the phi1 sampling edge
  always @(posedge clk) begin
    #(PERIOD_NS * 0.75);
    phase = 2.0 * 3.14159265358979 * cycles * k / clocks;
    vinp = vdd_model / 2.0 + amplitude * vdd_model / 2.0 * $sin(phase);
    vinn = vdd_model / 2.0 - amplitude * vdd_model / 2.0 * $sin(phase);
  end

  initial begin
    vdd_model = dut.VDD;
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 65536;
    if (!$value$plusargs("skip=%d", skip)) skip = 256;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 131;
    if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -6.0;
    if (!$value$plusargs("out=%s", path)) path = "bits.txt";
    amplitude = 10.0 ** (dbfs / 20.0);
    k = 0;
    vinp = vdd_model / 2.0;
    vinn = vdd_model / 2.0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    repeat (8) @(posedge clk);
    #1 mod_rst = 1'b0;
    repeat (skip) @(posedge clk);
    ones = 0;
    for (int n = 0; n < clocks; n++) begin
      @(posedge clk);
      if (y !== 1'b0 && y !== 1'b1) $fatal(1, "y is %b at clock %0d", y, n);
      $fwrite(file, "%b\n", y);
      ones += y;
      k = n + 1;
    end
    $fclose(file);
    $display("clocks = %0d", clocks);
    $display("ones = %0d", ones);
    $finish;
  end
endmodule
