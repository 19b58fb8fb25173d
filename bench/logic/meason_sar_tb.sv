// Self-checking testbench of the offset search around a behavioural channel.
`timescale 1ns / 1ns

module meason_sar_tb;

  // Trim step at tt, lsb_mv of `signoff sim signoff/meason.toml offset --corner tt --samples 0`
  // on the extracted core
  parameter real LSB = 0.17698e-3;
  parameter int SEARCH_CLOCKS = 68;  // rst_n release to ready
  parameter int MID_SCALE_CLOCKS = 20;  // the same with cal_en low
  parameter int BITS = 6;

  localparam realtime PERIOD = 1000.0;
  localparam int TIMEOUT_CLOCKS = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic cal_en = 1'b1;
  logic cmp = 1'bx;
  logic [5:0] trim;
  logic run, eval, strobe, ready, sat;

  int checks = 0;
  int failed = 0;

  meason_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failed++;
      $display("FAIL %s at %0t ns (trim %b, run %b, eval %b, strobe %b, ready %b, sat %b)", what,
               $time, trim, run, eval, strobe, ready, sat);
    end
  endtask

  // BEHAVIOURAL CHANNEL
  // out - vcm is the residual integrated over evaluate, starting from vcm, and the comparator's
  // latch takes its sign when strobe rises. A residual above zero drives out below vcm.
  real offset;
  real out_level;
  realtime mark;
  logic [5:0] trim_held;
  logic eval_held = 1'b0;
  logic strobe_held = 1'b0;

  function automatic real residual(input logic [5:0] code, input logic half);
    residual = offset - (real'(code) - 32.0) * LSB + (half ? LSB / 2.0 : 0.0);
  endfunction

  always @(trim or eval or strobe) begin
    if (eval_held === 1'b1) out_level -= residual(trim_held, 1'b1) * ($realtime - mark);
    if (eval === 1'b1 && eval_held !== 1'b1) out_level = 0.0;
    if (strobe === 1'b1 && strobe_held !== 1'b1)
      cmp = ($isunknown(trim) || $isunknown(eval)) ? 1'bx : (out_level > 0.0);
    trim_held = trim;
    eval_held = eval;
    strobe_held = strobe;
    mark = $realtime;
  end

  // MONITORS
  realtime last_fall = -1.0;
  realtime strobe_rise = -1.0;
  realtime eval_fall = -1.0;
  realtime eval_rise = -1.0;
  int eval_pulses = 0;
  int strobe_pulses = 0;

  always @(negedge clk) last_fall = $realtime;
  always @(negedge eval) eval_fall = $realtime;
  always @(posedge eval) begin
    eval_rise = $realtime;
    eval_pulses++;
  end

  // Outputs are sampled 1 ns after every clock edge.
  always @(clk) begin
    #1;
    check(!(run === 1'b1 && eval === 1'b1), "run and eval never high together");
    if (sat === 1'b1) check(ready === 1'b1 && (trim == 6'd0 || trim == 6'd63), "sat only at code 0 or 63");
  end

  // Strobe rises at the falling edge inside the last evaluate clock and falls at the next
  // falling edge, half a clock after eval.
  always @(posedge strobe) begin
    strobe_rise = $realtime;
    strobe_pulses++;
    check(clk === 1'b0 && last_fall == $realtime, "strobe rises at a falling clock edge");
    check(eval === 1'b1, "strobe rises while eval is high");
    // The op-amp integrates for 3.5 clocks before the comparator decides.
    check($realtime == eval_rise + 3.5 * PERIOD, "strobe 3.5 clocks after eval rises");
  end

  always @(negedge strobe) begin
    if (rst_n === 1'b1 && en === 1'b1) begin
      check(eval_fall == strobe_rise + PERIOD / 2, "eval falls at the rising edge after strobe");
      check(clk === 1'b0 && last_fall == $realtime && $realtime == strobe_rise + PERIOD,
            "strobe falls at the next falling clock edge");
    end
  end

  // SEQUENCES
  function automatic bit nearest(input logic [5:0] code);
    real best = 1.0;
    for (int c = 0; c < 64; c++) if ($abs(residual(6'(c), 1'b0)) < best) best = $abs(residual(6'(c), 1'b0));
    return !$isunknown(code) && $abs(residual(code, 1'b0)) <= best + LSB * 1e-6;
  endfunction

  // Clocks from now to ready, or -1 at the time-out
  task automatic clocks_to_ready(output int clocks);
    clocks = 0;
    while (ready !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      clocks++;
      #1;
    end
    if (ready !== 1'b1) clocks = -1;
  endtask

  task automatic check_run_mode(input string what);
    logic [5:0] code = trim;
    check(run === 1'b1 && eval === 1'b0, {what, ": run mode at ready"});
    check(sat === (code == 6'd0 || code == 6'd63), {what, ": sat at code 0 or 63 and nowhere else"});
    repeat (4) @(posedge clk);
    #1 check(trim === code && ready === 1'b1 && run === 1'b1 && eval === 1'b0 && strobe === 1'b0,
             {what, ": code and run mode held after ready"});
  endtask

  // rst_n low for three clocks, released a quarter clock after a rising edge, with the pulse
  // counts cleared for the search that follows.
  task automatic reset_and_release;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    eval_pulses = 0;
    strobe_pulses = 0;
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  task automatic power_up(input real trial_offset, input string what);
    int clocks;
    offset = trial_offset;
    cmp = 1'bx;
    reset_and_release();
    clocks_to_ready(clocks);
    check(clocks == SEARCH_CLOCKS, $sformatf("%s: ready %0d clocks after rst_n", what, clocks));
    check(nearest(trim), $sformatf("%s: nearest code, got %0d", what, trim));
    check(eval_pulses == BITS && strobe_pulses == BITS, $sformatf("%s: %0d evaluates and %0d strobes",
                                                                 what, eval_pulses, strobe_pulses));
    check_run_mode(what);
  endtask

  // en low at a given clock of the search, then back high after ten clocks
  task automatic en_pulse(input int clock, input realtime delay, input real trial_offset);
    int clocks;
    string what = $sformatf("en low at clock %0d", clock);
    offset = trial_offset;
    reset_and_release();
    repeat (clock) @(posedge clk);
    #(delay) en = 1'b0;
    #1 check(run === 1'b0 && ready === 1'b0 && eval === 1'b0 && strobe === 1'b0,
             {what, ": run, ready, eval and strobe cleared at once"});
    eval_pulses = 0;
    strobe_pulses = 0;
    repeat (10) @(posedge clk);
    #1 check(run === 1'b0 && ready === 1'b0 && eval_pulses == 0 && strobe_pulses == 0,
             {what, ": nothing runs while en is low"});
    @(posedge clk);
    #(PERIOD / 4) en = 1'b1;
    clocks_to_ready(clocks);
    check(clocks == SEARCH_CLOCKS, $sformatf("%s: ready %0d clocks after en", what, clocks));
    check(nearest(trim), $sformatf("%s: nearest code, got %0d", what, trim));
    check(eval_pulses == BITS && strobe_pulses == BITS, {what, ": a whole search after en"});
    check_run_mode(what);
  endtask

  task automatic mid_scale;
    int clocks;
    offset = 10.0 * LSB;
    cal_en = 1'b0;
    reset_and_release();
    clocks_to_ready(clocks);
    check(clocks == MID_SCALE_CLOCKS, $sformatf("cal_en low: ready %0d clocks after rst_n", clocks));
    check(trim === 6'b100000, "cal_en low: mid-scale code");
    repeat (BITS * 8) @(posedge clk);
    check(eval_pulses == 0 && strobe_pulses == 0, "cal_en low: no evaluate and no strobe");
    check_run_mode("cal_en low");
    cal_en = 1'b1;
  endtask

  initial begin
    // Offsets in quarter steps from two LSB below the range to two above, ties included
    for (int quarter = -136; quarter <= 132; quarter++)
      power_up(quarter * LSB / 4.0, $sformatf("offset %0d/4 LSB", quarter));

    mid_scale();

    // en low in the wait, in evaluate, with strobe high in and after evaluate, in the follower
    // phase and in run mode
    en_pulse(5, 100.0, 7.25 * LSB);
    en_pulse(24, 700.0, -3.5 * LSB);
    en_pulse(42, 600.0, 20.0 * LSB);
    en_pulse(51, 100.0, -31.0 * LSB);
    en_pulse(53, 300.0, 31.25 * LSB);
    en_pulse(80, 300.0, 0.3 * LSB);

    $display("checks %0d failed %0d", checks, failed);
    $finish;
  end

endmodule
