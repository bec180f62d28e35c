// d_cosim wrapper of tisra_seq: one input and one output vector for ngspice.
`timescale 1ns / 1ps

module tisra_seq_cosim (
    input  logic [5:0]  i,  // {rst_n, start, first[1:0], y, clk}
    output logic [14:0] o   // {mod_rst, tm[1:0], count[7:0], win[1:0], valid, done}
);

  logic       mod_rst;
  logic [1:0] tm;
  logic [7:0] count;
  logic [1:0] win;
  logic       valid;
  logic       done;

  tisra_seq sequencer (
      .clk    (i[0]),
      .rst_n  (i[5]),
      .start  (i[4]),
      .first  (i[3:2]),
      .y      (i[1]),
      .mod_rst(mod_rst),
      .tm     (tm),
      .count  (count),
      .win    (win),
      .valid  (valid),
      .done   (done)
  );

  assign o = {mod_rst, tm, count, win, valid, done};

endmodule
