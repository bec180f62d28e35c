// Self-checking testbench of tisra_seq around the real-number model of the modulator.
`timescale 1ns / 1ps

module tisra_seq_tb;

  localparam real Vdd = 3.3;
  localparam int HoldClocks = 8;
  localparam int FirstCounted = 3;    // posedges after the one that drops mod_rst
  localparam int LastCounted = 130;
  localparam int WindowClocks = HoldClocks + LastCounted;
  localparam int MaxEvents = 64;
  localparam int MaxCycles = 8192;

  // y patterns, by posedge after the release
  localparam int InWindow = 0;        // 1 at +3 to +130: 128
  localparam int OutsideWindow = 1;   // 1 everywhere else, the hold included: 0
  localparam int WindowEnds = 2;      // 1 at +3 and +130 only: 2
  localparam int FirstHalf = 3;       // 1 at +3 to +66: 64

  // clock: posedge k at 2 us + k * 4 us
  logic clk = 1'b0;
  always #2000 clk = ~clk;

  logic       rst_n;
  logic       start;
  logic [1:0] first;
  logic       y;
  logic       model_y;
  logic       pattern_y = 1'b0;
  logic       use_pattern;
  real        vinp;
  real        vinn;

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

  tisra_model #(.VDD(Vdd)) model (
      .clk    (clk),
      .mod_rst(mod_rst),
      .tm     (tm),
      .vinp   (vinp),
      .vinn   (vinn),
      .y      (model_y)
  );

  assign y = use_pattern ? pattern_y : model_y;

  // checks
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic logic [1:0] window_tm(input int window);
    case (window)
      0: return 2'b01;
      1: return 2'b10;
      2: return 2'b11;
      default: return 2'b00;
    endcase
  endfunction

  // monitor: y counted by the bench, and the outputs 1 ns after each posedge
  int cycle = -1;
  int last_fall = -100000;
  int ones_seen = 0;

  int rises = 0;
  int rise_at[MaxEvents];
  int falls = 0;
  int fall_at[MaxEvents];
  int valids = 0;
  int valid_at[MaxEvents];
  int valid_count[MaxEvents];
  int valid_win[MaxEvents];
  int valid_seen[MaxEvents];
  logic [1:0] tm_log[MaxCycles];
  logic done_log[MaxCycles];
  logic mod_rst_last = 1'bx;

  always @(posedge clk) begin
    cycle++;
    if (cycle - last_fall >= FirstCounted && cycle - last_fall <= LastCounted && y === 1'b1) begin
      ones_seen++;
    end
    #1;
    if (cycle < MaxCycles) begin
      tm_log[cycle] = tm;
      done_log[cycle] = done;
    end
    if (mod_rst === 1'b1 && mod_rst_last === 1'b0 && rises < MaxEvents) begin
      rise_at[rises] = cycle;
      rises++;
    end
    if (mod_rst === 1'b0 && mod_rst_last === 1'b1 && falls < MaxEvents) begin
      fall_at[falls] = cycle;
      falls++;
      last_fall = cycle;
      ones_seen = 0;
    end
    if (valid !== 1'b0 && valids < MaxEvents) begin
      valid_at[valids] = cycle;
      valid_count[valids] = (^count === 1'bx) ? -1 : int'(count);
      valid_win[valids] = (^win === 1'bx) ? -1 : int'(win);
      valid_seen[valids] = ones_seen;
      valids++;
    end
    mod_rst_last = mod_rst;
  end

  // pattern y, y_delay after each posedge, for the posedge that follows
  int y_delay = 30;
  int pattern[4];
  int pattern_base = 0;   // falls before the pattern sequence
  int pattern_from = 0;

  function automatic logic pattern_bit(input int kind, input int offset);
    case (kind)
      InWindow: return offset >= FirstCounted && offset <= LastCounted;
      OutsideWindow: return offset < FirstCounted || offset > LastCounted;
      WindowEnds: return offset == FirstCounted || offset == LastCounted;
      default: return offset >= FirstCounted && offset <= FirstCounted + 63;
    endcase
  endfunction

  always @(posedge clk) begin
    int window;
    #(y_delay);
    window = pattern_from + falls - pattern_base - 1;
    if (window < 0) window = 0;
    if (window > 3) window = 3;
    pattern_y = pattern_bit(pattern[window], cycle + 1 - last_fall);
  end

  // expected counts of each window
  int low[4];
  int high[4];

  task automatic expect_model();
    real u;
    for (int window = 0; window < 4; window++) begin
      case (window)
        0: u = 0.0;
        1: u = 0.5;
        2: u = -0.5;
        default: u = (vinp - vinn) / Vdd;
      endcase
      // From reset the ideal loop gives 64(1 + u) or one more. The architecture states it at
      // u = 0 and +-1/2, and the loop's equations give 80 at u = +1/4 and 49 at -1/4.
      low[window] = int'($floor(64.0 * (1.0 + u) + 0.5));
      high[window] = low[window] + 1;
    end
  endtask

  task automatic expect_patterns(input int kind0, input int kind1, input int kind2, input int kind3);
    int kinds[4];
    kinds = '{kind0, kind1, kind2, kind3};
    for (int window = 0; window < 4; window++) begin
      pattern[window] = kinds[window];
      case (kinds[window])
        InWindow: low[window] = 128;
        OutsideWindow: low[window] = 0;
        WindowEnds: low[window] = 2;
        default: low[window] = 64;
      endcase
      high[window] = low[window];
    end
  endtask

  // wait at negedges until the log holds `wanted` valid clocks, or `limit` clocks
  task automatic wait_valids(input string test, input int wanted, input int limit);
    int waited = 0;
    while (valids < wanted && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check({test, ".finished"}, valids >= wanted,
          $sformatf("%0d of %0d windows reported within %0d clocks", valids, wanted, limit));
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) @(negedge clk);
  endtask

  // start for two posedges; returns the first posedge that samples it high
  task automatic pulse_start(input int from, output int sampled);
    @(negedge clk);
    #1000;
    first = 2'(from);
    start = 1'b1;
    sampled = cycle + 1;
    repeat (2) @(posedge clk);
    #1000;
    start = 1'b0;
  endtask

  // one sequence, windows from..3, logged from event index base on
  task automatic check_sequence(input string test, input int begin_at, input int from,
                                input int rise_base, input int fall_base, input int valid_base);
    int windows = 4 - from;
    int last;
    string name;

    for (int index = 0; index < windows; index++) begin
      int window = from + index;
      int rise = rise_base + index;
      int fall = fall_base + index;
      int report = valid_base + index;
      int expected_rise;
      name = $sformatf("%s.window%0d", test, window);
      if (rise >= rises || fall >= falls || report >= valids) begin
        check({name, ".present"}, 1'b0, "no mod_rst pulse or no valid for this window");
        continue;
      end

      $display("%s: count %0d, win %0d, mod_rst from posedge %0d to %0d, valid after posedge %0d",
               name, valid_count[report], valid_win[report], rise_at[rise], fall_at[fall],
               valid_at[report]);
      expected_rise = index == 0 ? begin_at : valid_at[report - 1];
      check({name, ".begin"}, rise_at[rise] == expected_rise,
            $sformatf("mod_rst rose at posedge %0d, expected %0d", rise_at[rise], expected_rise));
      check({name, ".hold"}, fall_at[fall] - rise_at[rise] == HoldClocks,
            $sformatf("mod_rst held %0d clocks", fall_at[fall] - rise_at[rise]));
      check({name, ".valid"}, valid_at[report] - fall_at[fall] == LastCounted,
            $sformatf("valid after posedge %0d, %0d after the release", valid_at[report],
                      valid_at[report] - fall_at[fall]));
      check({name, ".win"}, valid_win[report] == window,
            $sformatf("win %0d with valid", valid_win[report]));
      check({name, ".decisions"}, valid_count[report] == valid_seen[report],
            $sformatf("count %0d, but y sampled at release +3 to +130 holds %0d ones",
                      valid_count[report], valid_seen[report]));
      check({name, ".count"}, valid_count[report] >= low[window] && valid_count[report] <= high[window],
            $sformatf("count %0d, expected %0d to %0d", valid_count[report], low[window], high[window]));

      // test mode set with mod_rst and kept through the count
      for (int at = rise_at[rise]; at < valid_at[report] && at < MaxCycles; at++) begin
        if (tm_log[at] !== window_tm(window)) begin
          check({name, ".tm"}, 1'b0, $sformatf("tm %b after posedge %0d, expected %b", tm_log[at], at,
                                                window_tm(window)));
          break;
        end
      end

      // done low from the start of the sequence until its last valid
      for (int at = begin_at; at < valid_at[report] && at < MaxCycles; at++) begin
        if (done_log[at] !== 1'b0) begin
          check({name, ".done"}, 1'b0, $sformatf("done %b after posedge %0d, within the sequence",
                                                  done_log[at], at));
          break;
        end
      end
    end

    last = valid_base + windows - 1;
    if (last < valids) begin
      check({test, ".done"}, done_log[valid_at[last]] === 1'b1 && tm_log[valid_at[last]] === 2'b00,
            $sformatf("done %b, tm %b with the last valid", done_log[valid_at[last]], tm_log[valid_at[last]]));
    end
  endtask

  // the modulator must run free after done: no mod_rst, no valid, done and tm 00 kept
  task automatic check_free_run(input string test, input int clocks);
    int rise_base = rises;
    int valid_base = valids;
    int bad = 0;
    repeat (clocks) begin
      @(negedge clk);
      if (mod_rst !== 1'b0 || done !== 1'b1 || tm !== 2'b00) bad++;
    end
    check({test, ".free_run"}, rises == rise_base && valids == valid_base && bad == 0,
          $sformatf("over %0d clocks after done: %0d mod_rst rises, %0d valid clocks, %0d clocks off",
                    clocks, rises - rise_base, valids - valid_base, bad));
  endtask

  task automatic run_sequence(input string test, input int from);
    int sampled;
    int rise_base = rises;
    int fall_base = falls;
    int valid_base = valids;
    pattern_base = falls;
    pattern_from = from;
    pulse_start(from, sampled);
    wait_valids(test, valid_base + 4 - from, (4 - from) * WindowClocks + 8);
    check({test, ".events"}, rises - rise_base == 4 - from && falls - fall_base == 4 - from,
          $sformatf("%0d mod_rst rises and %0d falls for %0d windows", rises - rise_base,
                    falls - fall_base, 4 - from));
    check_sequence(test, sampled, from, rise_base, fall_base, valid_base);
    check_free_run(test, 12);
  endtask

  initial begin
    int sampled;
    int rise_base;
    int fall_base;
    int valid_base;
    int stop_at;

    rst_n = 1'b0;
    start = 1'b0;
    first = 2'd0;
    use_pattern = 1'b0;
    vinp = Vdd * 0.625;   // normal-mode input u = +1/4
    vinn = Vdd * 0.375;
    expect_model();

    // idle reset, with start during it as a tester may give it
    #1000;
    rst_n = 1'b1;
    #2000;
    start = 1'b1;
    #8000;
    start = 1'b0;
    while (cycle < 7) @(negedge clk);
    check("idle_reset.hold", falls == 1 && fall_at[0] == 7 && rises == 0,
          $sformatf("%0d falls of mod_rst, the first after posedge %0d, expected one after posedge 7",
                    falls, falls > 0 ? fall_at[0] : -1));
    check("idle_reset.outputs", tm === 2'b00 && valid === 1'b0 && done === 1'b0 && valids == 0,
          $sformatf("tm %b, valid %b, done %b", tm, valid, done));

    // the start kept through the idle reset begins at the first free-running posedge
    rise_base = rises;
    fall_base = falls;
    valid_base = valids;
    pattern_base = falls;
    wait_valids("pending_start", 4, 4 * WindowClocks + 8);
    check_sequence("pending_start", 8, 0, rise_base, fall_base, valid_base);
    check_free_run("pending_start", 12);

    // window alignment with y patterns, y 30 ns and then 1 us after posedge
    use_pattern = 1'b1;
    expect_patterns(InWindow, OutsideWindow, WindowEnds, FirstHalf);
    run_sequence("patterns", 0);
    y_delay = 1000;
    expect_patterns(WindowEnds, FirstHalf, OutsideWindow, InWindow);
    run_sequence("late_y", 0);
    y_delay = 30;
    expect_patterns(OutsideWindow, InWindow, FirstHalf, WindowEnds);
    run_sequence("first_window_patterns", 1);
    use_pattern = 1'b0;

    // a later first window, on the model
    expect_model();
    run_sequence("first1", 1);
    run_sequence("first2", 2);
    run_sequence("first3", 3);

    // a normal-mode input of the other sign in the last window
    vinp = Vdd * 0.375;
    vinn = Vdd * 0.625;
    expect_model();
    run_sequence("negative_input", 0);
    vinp = Vdd * 0.625;
    vinn = Vdd * 0.375;
    expect_model();

    // start held high over a sequence: one sequence only
    rise_base = rises;
    fall_base = falls;
    valid_base = valids;
    pattern_base = falls;
    pattern_from = 0;
    @(negedge clk);
    #1000;
    first = 2'd0;
    start = 1'b1;
    sampled = cycle + 1;
    wait_valids("start_held", valid_base + 4, 4 * WindowClocks + 8);
    check_sequence("start_held", sampled, 0, rise_base, fall_base, valid_base);
    check_free_run("start_held", 40);
    start = 1'b0;
    idle(4);

    // start in the middle of a sequence: the sequence under way runs on unchanged, and the
    // new start, kept until then, runs its windows after done
    rise_base = rises;
    fall_base = falls;
    valid_base = valids;
    pattern_base = falls;
    pattern_from = 0;
    pulse_start(0, sampled);
    while (falls < fall_base + 2) @(negedge clk);
    idle(60);
    pulse_start(2, stop_at);
    wait_valids("start_during", valid_base + 6, 6 * WindowClocks + 8);
    check("start_during.events", rises - rise_base == 6 && falls - fall_base == 6,
          $sformatf("%0d mod_rst rises and %0d falls for 4 + 2 windows", rises - rise_base,
                    falls - fall_base));
    check_sequence("start_during", sampled, 0, rise_base, fall_base, valid_base);
    if (valid_base + 3 < valids) begin
      check_sequence("start_during.second", valid_at[valid_base + 3] + 1, 2, rise_base + 4,
                     fall_base + 4, valid_base + 4);
    end
    check_free_run("start_during", 12);

    // rst_n in the middle of a count window
    rise_base = rises;
    fall_base = falls;
    valid_base = valids;
    pattern_base = falls;
    pulse_start(0, sampled);
    while (falls < fall_base + 2) @(negedge clk);
    idle(60);
    #500;
    rst_n = 1'b0;
    #1;
    check("reset_mid_window.outputs", mod_rst === 1'b1 && tm === 2'b00 && valid === 1'b0 && done === 1'b0,
          $sformatf("1 ns after rst_n fell: mod_rst %b, tm %b, valid %b, done %b", mod_rst, tm, valid, done));
    repeat (2) @(posedge clk);
    #1;
    check("reset_mid_window.held", mod_rst === 1'b1 && tm === 2'b00 && valid === 1'b0 && done === 1'b0,
          $sformatf("with rst_n low over two posedges: mod_rst %b, tm %b, valid %b, done %b", mod_rst,
                    tm, valid, done));
    #1000;
    rst_n = 1'b1;
    rise_base = rises;
    fall_base = falls;
    valid_base = valids;
    stop_at = cycle + 1;   // first posedge with rst_n high
    idle(WindowClocks + 20);
    check("reset_mid_window.idle_reset", falls - fall_base == 1 && fall_at[fall_base] == stop_at + 7,
          $sformatf("%0d falls of mod_rst, the first after posedge %0d, expected after posedge %0d",
                    falls - fall_base, falls > fall_base ? fall_at[fall_base] : -1, stop_at + 7));
    check("reset_mid_window.no_window", valids == valid_base && rises == rise_base,
          $sformatf("%0d valid clocks and %0d mod_rst rises after the reset", valids - valid_base,
                    rises - rise_base));
    check("reset_mid_window.quiet", tm === 2'b00 && done === 1'b0 && mod_rst === 1'b0,
          $sformatf("tm %b, done %b, mod_rst %b after the idle reset", tm, done, mod_rst));
    run_sequence("after_reset", 2);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $display("end of sequencer bench");
    $finish(0);
  end

  initial begin
    #60_000_000;
    $display("ERROR: the sequencer bench did not reach its end");
    $fatal(1);
  end

endmodule
