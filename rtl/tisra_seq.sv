// Production-test sequencer for the tisra-sigma modulator.
// After reset it holds the modulator in reset for 8 clocks and then lets it run in normal
// mode. A rising edge on start runs four windows (input shorted to vcm, +VDD/2, -VDD/2,
// normal input); each window resets the modulator for 8 clocks, skips the two decisions
// that the retimed release and the first strobe take, and counts the ones of the next 128.
// Every result is presented on count and win with a one-clock valid pulse.
// A tester may begin the sequence at a later window: start reads first, and the windows
// from first to 3 then run in the same order, with the same latency and counting.
`timescale 1ns / 1ps

module tisra_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] first,    // window that start begins with (0 in production use)
    input  logic       y,
    output logic       mod_rst,
    output logic [1:0] tm,
    output logic [7:0] count,
    output logic [1:0] win,
    output logic       valid,
    output logic       done
);

  localparam int unsigned ResetClocks = 8;
  localparam int unsigned SkipClocks = 2;
  localparam int unsigned WindowClocks = 128;

  typedef enum logic [1:0] {
    Hold,     // modulator in reset
    Skip,     // released, decisions not yet counted
    Count,    // counting y
    Run       // free running in normal mode
  } state_t;

  state_t state;
  logic [6:0] timer;
  logic [7:0] ones;
  logic [1:0] window;
  logic measuring;
  logic start_seen;
  logic start_pending;

  // test-mode input of each window
  function automatic logic [1:0] window_tm(logic [1:0] index);
    case (index)
      2'd0: return 2'b01;
      2'd1: return 2'b10;
      2'd2: return 2'b11;
      default: return 2'b00;
    endcase
  endfunction

  // start edge, kept until the sequence can begin
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen <= 1'b0;
    end else begin
      start_seen <= start;
    end
  end

  wire start_edge = start && !start_seen;
  wire begin_sequence = (state == Run) && (start_pending || start_edge);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_pending <= 1'b0;
    end else if (begin_sequence) begin
      start_pending <= 1'b0;
    end else if (start_edge) begin
      start_pending <= 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= Hold;
      timer     <= '0;
      ones      <= '0;
      window    <= '0;
      measuring <= 1'b0;
      mod_rst   <= 1'b1;
      tm        <= 2'b00;
      count     <= '0;
      win       <= '0;
      valid     <= 1'b0;
      done      <= 1'b0;
    end else begin
      valid <= 1'b0;
      timer <= timer + 1'b1;

      case (state)
        Hold: begin
          if (timer == ResetClocks - 1) begin
            mod_rst <= 1'b0;
            timer   <= '0;
            if (measuring) begin
              state <= Skip;
            end else begin
              state <= Run;
            end
          end
        end

        Skip: begin
          if (timer == SkipClocks - 1) begin
            timer <= '0;
            ones  <= '0;
            state <= Count;
          end
        end

        Count: begin
          ones <= ones + y;
          if (timer == WindowClocks - 1) begin
            count <= ones + y;
            win   <= window;
            valid <= 1'b1;
            timer <= '0;
            if (window == 2'd3) begin
              measuring <= 1'b0;
              done      <= 1'b1;
              tm        <= 2'b00;
              state     <= Run;
            end else begin
              window  <= window + 1'b1;
              tm      <= window_tm(window + 1'b1);
              mod_rst <= 1'b1;
              state   <= Hold;
            end
          end
        end

        default: begin
          timer <= '0;
          if (begin_sequence) begin
            measuring <= 1'b1;
            done      <= 1'b0;
            window    <= first;
            tm        <= window_tm(first);
            mod_rst   <= 1'b1;
            state     <= Hold;
          end
        end
      endcase
    end
  end

endmodule
