// Reset test of tisra_seq: every output bit must be 0 or 1 from the assertion of rst_n on.
`timescale 1ns / 1ps

module tisra_seq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic [1:0] first = 2'bxx;
  logic       y = 1'bx;

  logic       mod_rst;
  logic [1:0] tm;
  logic [7:0] count;
  logic [1:0] win;
  logic       valid;
  logic       done;

  tisra_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .first  (first),
      .y      (y),
      .mod_rst(mod_rst),
      .tm     (tm),
      .count  (count),
      .win    (win),
      .valid  (valid),
      .done   (done)
  );

  wire [14:0] outputs = {mod_rst, tm, count, win, valid, done};

  // posedge every 4 us, the first at 2 us
  always #2000 clk = ~clk;

  int  unknown = 0;
  int  samples = 0;
  bit  armed = 1'b0;
  bit  drive_y = 1'b0;
  logic [15:0] lfsr = 16'hace1;

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    end
  endtask

  // outputs 1 ns after each clock edge, once reset has been asserted
  always @(posedge clk or negedge clk) begin
    #1;
    if (armed) sample();
  end

  // y as the modulator gives it, 30 ns after posedge, from a pseudo-random sequence
  always @(posedge clk) begin
    #30;
    if (drive_y) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      y = lfsr[0];
    end
  end

  task automatic release_reset();
    rst_n = 1'b1;
    start = 1'b0;
    first = 2'd0;
    drive_y = 1'b1;
  endtask

  initial begin
    // reset asserted with the clock stopped low and every input unknown
    #500;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    sample();

    // three posedges in reset, then the idle reset and free running
    #12499;
    release_reset();
    repeat (12) @(posedge clk);

    // one window, through its valid
    #1000;
    start = 1'b1;
    repeat (2) @(posedge clk);
    #1000;
    start = 1'b0;
    repeat (150) @(posedge clk);

    // reset again between edges, inputs unknown while it is held
    #1000;
    rst_n = 1'b0;
    start = 1'bx;
    first = 2'bxx;
    drive_y = 1'b0;
    y = 1'bx;
    #1;
    sample();
    repeat (2) @(posedge clk);
    #1000;
    release_reset();
    repeat (12) @(posedge clk);
    #10;

    $display("checked %0d output bits at %0d samples", $bits(outputs), samples);
    $display("x_after_reset = %0d", unknown);
    $display("end of reset test");
    $finish(0);
  end

  initial begin
    #10_000_000;
    $display("ERROR: the reset test did not reach its end");
    $fatal(1);
  end

endmodule
