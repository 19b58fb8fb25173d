// Self-checking testbench of the search logic around a behavioural channel and integrator.
`timescale 1ns / 1ns

module meason_sar_tb;

  // Trim step at tt, lsb_mv of `signoff sim signoff/meason.toml offset --corner tt --samples 0`
  // on the extracted core
  parameter real LSB = 0.17698e-3;
  parameter real LSB2 = 0.25e-3;  // integrator trim step, only its sign matters here
  parameter int SEARCH_CLOCKS = 68;  // rst_n release to ready
  parameter int MID_SCALE_CLOCKS = 20;  // the same with cal_en low
  parameter int BITS = 6;
  parameter int FRAME_LATENCY = 3;  // rising edges from frame to the synchronised edge's action

  localparam realtime PERIOD = 1000.0;
  localparam realtime DECISION = 21.0;  // integrator's comparator after each clock edge
  localparam realtime FRAME_SKEW = 300.0;  // frame moves this long after a rising edge
  localparam int TIMEOUT_CLOCKS = 200;
  // Each packet takes the sign of the level at the edge that starts its half clock, so the
  // integrator stays within 1 + |input| packets, below 2 at every input used here.
  localparam real LEVEL_LIMIT = 2.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic cal_en = 1'b1;
  logic cmp = 1'bx;
  logic cmp2 = 1'bx;
  logic frame = 1'b0;
  logic [5:0] trim, trim2;
  logic [11:0] count;
  logic run, eval, strobe, ready, sat;
  logic sat2, pka, pkb, ci_rst, valid, ovf;

  int checks = 0;
  int failed = 0;

  meason_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failed++;
      $display("FAIL %s at %0t ns (trim %b, trim2 %b, run %b, eval %b, strobe %b, ready %b, sat %b, sat2 %b, ",
               what, $time, trim, trim2, run, eval, strobe, ready, sat, sat2,
               "pka %b, pkb %b, ci_rst %b, count %0d, valid %b, ovf %b)", pka, pkb, ci_rst,
               $signed(count), valid, ovf);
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

  // BEHAVIOURAL INTEGRATOR
  // level is yo - vr in packets. Every clock edge closes a half clock, in which the integrator
  // took its own residual during evaluate, was shorted by ci_rst, or took the input charge less
  // the packet of the cap that served that half clock. The comparator's sign at the edge is
  // captured at once and sets the packet of the half clock that begins there, if that cap is
  // enabled, and cmp2 shows it until just after the next edge. What a half clock holds is sampled
  // 1 ns into it, because Icarus can show a process woken by clk the flops' new values.
  real offset2;
  real charge = 0.0;  // input per half clock, in packets
  real level = 0.0;
  real level_end = 0.0;  // at the last rising edge with packets
  real charge_in = 0.0;
  logic half_eval, half_ci_rst;
  logic [5:0] half_trim2;
  int half_packet = 0;  // -1 to 1

  function automatic real residual2(input logic [5:0] code);
    residual2 = offset2 - (real'(code) - 32.0) * LSB2 + LSB2 / 2.0;
  endfunction

  // PACKET REFERENCE
  // The count as the logic keeps it: both packets of a clock added at the rising edge that ends
  // it, saturating on that sum. exact is the same sum without saturation, delivered the plain sum
  // of the packets the integrator took.
  int exact = 0;
  int delivered = 0;
  int packets_seen = 0;
  int expected_count = 0;
  logic expected_ovf = 1'b0;
  int clock_packets = 0;  // closed since the last rising edge

  task automatic clear_reference;
    exact = 0;
    delivered = 0;
    packets_seen = 0;
    expected_count = 0;
    expected_ovf = 1'b0;
    clock_packets = 0;
    half_packet = 0;
    charge_in = 0.0;
    level_end = 0.0;
  endtask

  always @(clk) begin : integrator
    logic decision;
    logic enable;
    if (half_eval === 1'b1) begin
      level -= residual2(half_trim2) / LSB2;
    end else if (half_ci_rst !== 1'b0) begin
      level = 0.0;
    end else begin
      level += charge - real'(half_packet);
      charge_in += charge;
      delivered += half_packet;
      packets_seen += int'(half_packet != 0);
      clock_packets += half_packet;
      if (clk === 1'b1) level_end = level;
    end
    if (clk === 1'b1) begin
      exact += clock_packets;
      expected_count += clock_packets;
      if (expected_count > 2047 || expected_count < -2048) begin
        expected_count = (expected_count > 0) ? 2047 : -2048;
        expected_ovf = 1'b1;
      end
      clock_packets = 0;
    end
    // Reduction XOR flags an unknown bit; $isunknown of a concatenation misreads here in Icarus 13.
    decision = ((^{half_eval, half_ci_rst, half_trim2}) === 1'bx) ? 1'bx : (level > 0.0);

    #1;
    half_eval = eval;
    half_ci_rst = ci_rst;
    half_trim2 = trim2;
    enable = (clk === 1'b1) ? pka : pkb;
    half_packet = 0;
    if (enable === 1'b1) begin
      check(decision !== 1'bx && half_eval === 1'b0 && half_ci_rst === 1'b0,
            "packets only outside evaluate and ci_rst, on a known sign");
      half_packet = (decision === 1'b1) ? 1 : -1;
    end
    #(DECISION - 1.0) cmp2 = decision;
  end

  // MONITORS
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime last_clear = -1.0;
  realtime strobe_rise = -1.0;
  realtime eval_fall = -1.0;
  realtime eval_rise = -1.0;
  int eval_pulses = 0;
  int strobe_pulses = 0;
  int decisions = 0;
  logic in_frame = 1'b0;  // between the start and end edges of a counted frame

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge rst_n or negedge en) begin
    last_clear = $realtime;
    decisions = 0;
    clear_reference();
  end
  always @(negedge eval) eval_fall = $realtime;
  always @(posedge eval) begin
    eval_rise = $realtime;
    eval_pulses++;
  end

  function automatic bit live;
    return rst_n === 1'b1 && en === 1'b1 && $realtime > last_clear;
  endfunction

  function automatic bit at_rise;
    return (clk === 1'b1 && $realtime == last_rise) || $realtime == last_clear;
  endfunction

  function automatic bit at_fall;
    return (clk === 1'b0 && $realtime == last_fall) || $realtime == last_clear;
  endfunction

  // Outputs are sampled 1 ns after every clock edge.
  always @(clk) begin
    #1;
    check(!(run === 1'b1 && eval === 1'b1), "run and eval never high together");
    if (sat === 1'b1) check(ready === 1'b1 && (trim == 6'd0 || trim == 6'd63), "sat only at code 0 or 63");
    if (sat2 === 1'b1) check(ready === 1'b1 && (trim2 == 6'd0 || trim2 == 6'd63), "sat2 only at code 0 or 63");
    if (run === 1'b0 && live()) check(ci_rst === 1'b1, "ci_rst high while run is low");
    if (pka === 1'b1 || pkb === 1'b1) check(run === 1'b1, "packets only while run is high");
    if (in_frame && $abs(level) > LEVEL_LIMIT) check(1'b0, $sformatf("integrator within %.1f packets", LEVEL_LIMIT));
  end

  // Enables on the pins, and the count against the reference, after every rising edge
  logic [5:0] trim_before, trim2_before;
  logic [11:0] count_before;
  logic eval_before, valid_before;

  always @(posedge clk) begin : after_rise
    logic [5:0] trial;
    #1;
    if (live()) begin
      check(pka === ~ci_rst, "cap A's packet exactly while ci_rst is low");
      check($signed(count) == expected_count && ovf === expected_ovf, $sformatf(
            "count %0d and ovf %b as the reference %0d and %b", $signed(count), ovf, expected_count,
            expected_ovf));
      if (valid_before === 1'b1 && valid === 1'b1) check(count === count_before, "count holds while valid is high");

      // Both searches move their bits at the same edge, the one that ends evaluate.
      if (eval_before === 1'b1 && eval === 1'b0) decisions++;
      if (trim2 !== trim2_before)
        check(eval_before === 1'b1 && eval === 1'b0, "trim2 changes only where eval falls");
      if (trim !== trim_before)
        check(eval_before === 1'b1 && eval === 1'b0, "trim changes only where eval falls");
      if (decisions < BITS) begin
        trial = 6'b1 << (BITS - 1 - decisions);
        check((trim & ((trial << 1) - 6'd1)) === trial && (trim2 & ((trial << 1) - 6'd1)) === trial,
              $sformatf("both searches on trial bit %0d", BITS - 1 - decisions));
      end
    end
    trim_before = trim;
    trim2_before = trim2;
    eval_before = eval;
    count_before = count;
    valid_before = valid;
  end

  always @(negedge clk) begin
    #1;
    if (live()) check(pkb === ~ci_rst, "cap B's packet exactly while ci_rst was low at the rising edge");
  end

  // Each cap's enable is held for a whole clock, so it may only move on its own edge.
  always @(pka) if (live() || $realtime == last_clear) check(at_rise(), "pka changes only on rising edges");
  always @(pkb) if (live() || $realtime == last_clear) check(at_fall(), "pkb changes only on falling edges");
  always @(ci_rst or count or valid or ovf)
    if (live() || $realtime == last_clear) check(at_rise(), "ci_rst, count, valid and ovf change only on rising edges");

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

  function automatic bit nearest2(input logic [5:0] code);
    real best = 1.0;
    for (int c = 0; c < 64; c++)
      if ($abs(residual2(6'(c)) - LSB2 / 2.0) < best) best = $abs(residual2(6'(c)) - LSB2 / 2.0);
    return !$isunknown(code) && $abs(residual2(code) - LSB2 / 2.0) <= best + LSB2 * 1e-6;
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
    logic [5:0] code2 = trim2;
    check(run === 1'b1 && eval === 1'b0, {what, ": run mode at ready"});
    check(sat === (code == 6'd0 || code == 6'd63), {what, ": sat at code 0 or 63 and nowhere else"});
    check(sat2 === (code2 == 6'd0 || code2 == 6'd63), {what, ": sat2 at code 0 or 63 and nowhere else"});
    repeat (4) @(posedge clk);
    #1 check(trim === code && trim2 === code2 && ready === 1'b1 && run === 1'b1 && eval === 1'b0
             && strobe === 1'b0, {what, ": codes and run mode held after ready"});
  endtask

  task automatic check_searches(input int clocks, input string what);
    check(clocks == SEARCH_CLOCKS, $sformatf("%s: ready %0d clocks after the release", what, clocks));
    check(nearest(trim), $sformatf("%s: nearest code, got %0d", what, trim));
    check(nearest2(trim2), $sformatf("%s: nearest integrator code, got %0d", what, trim2));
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

  task automatic power_up(input real trial_offset, input real trial_offset2, input string what);
    int clocks;
    offset = trial_offset;
    offset2 = trial_offset2;
    cmp = 1'bx;
    reset_and_release();
    clocks_to_ready(clocks);
    check_searches(clocks, what);
    check(eval_pulses == BITS && strobe_pulses == BITS, $sformatf("%s: %0d evaluates and %0d strobes",
                                                                 what, eval_pulses, strobe_pulses));
    check_run_mode(what);
  endtask

  // en low at a given clock of the search, then back high after ten clocks
  task automatic en_pulse(input int clock, input realtime delay, input real trial_offset, input real trial_offset2);
    int clocks;
    string what = $sformatf("en low at clock %0d", clock);
    offset = trial_offset;
    offset2 = trial_offset2;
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
    check_searches(clocks, what);
    check(eval_pulses == BITS && strobe_pulses == BITS, {what, ": a whole search after en"});
    check_run_mode(what);
  endtask

  task automatic mid_scale;
    int clocks;
    offset = 10.0 * LSB;
    offset2 = -10.0 * LSB2;
    cal_en = 1'b0;
    reset_and_release();
    clocks_to_ready(clocks);
    check(clocks == MID_SCALE_CLOCKS, $sformatf("cal_en low: ready %0d clocks after rst_n", clocks));
    check(trim === 6'b100000 && trim2 === 6'b100000, "cal_en low: mid-scale codes");
    repeat (BITS * 8) @(posedge clk);
    check(eval_pulses == 0 && strobe_pulses == 0, "cal_en low: no evaluate and no strobe");
    check_run_mode("cal_en low");
    cal_en = 1'b1;
  endtask

  // FRAMES
  // frame moves FRAME_SKEW after a rising edge, so the synchronised frame acts on the third
  // rising edge after it.
  task automatic move_frame(input logic level_to, input int clocks_before);
    repeat (clocks_before) @(posedge clk);
    #(FRAME_SKEW) frame = level_to;
  endtask

  // Called at the start edge
  task automatic frame_started(input string what);
    clear_reference();
    #1 check(ci_rst === 1'b1 && valid === 1'b0 && count === 12'd0 && ovf === 1'b0 && pka === 1'b0
             && pkb === 1'b0, {what, ": start edge lowers valid, clears count and ovf, holds ci_rst"});
    in_frame = 1'b1;
  endtask

  task automatic first_packets(input string what);
    @(posedge clk);
    #1 check(ci_rst === 1'b0 && pka === 1'b1, {what, ": ci_rst high for one clock, then packets"});
  endtask

  // A frame of the given clocks at a constant input charge. Packets run from one clock after the
  // start edge to the end edge, so two fewer than twice the clocks.
  task automatic run_frame(input real input_charge, input int clocks, input string what);
    logic [11:0] held;
    charge = input_charge;
    @(posedge clk);
    fork
      begin
        #(FRAME_SKEW) frame = 1'b1;
        #(clocks * PERIOD) frame = 1'b0;
      end
      begin
        repeat (FRAME_LATENCY) @(posedge clk);
        frame_started(what);
        if (clocks > 1) first_packets(what);
        repeat (clocks > 1 ? clocks - 1 : clocks) @(posedge clk);
      end
    join
    #2;
    in_frame = 1'b0;
    check(valid === 1'b1 && ci_rst === 1'b1 && pka === 1'b0 && pkb === 1'(clocks > 1),
          {what, ": end edge raises valid and ci_rst and stops cap A"});
    check(packets_seen == 2 * (clocks - 1), $sformatf("%s: %0d packets for %0d clocks", what, packets_seen,
                                                     clocks));
    if (!expected_ovf) begin
      check($signed(count) == delivered && $signed(count) == exact && ovf === 1'b0, $sformatf(
            "%s: count %0d equals the %0d packets delivered", what, $signed(count), delivered));
      check($abs(real'(delivered) + level_end - charge_in) < 1e-6, $sformatf(
            "%s: count and the integrator's level balance the input charge", what));
    end else begin
      check(ovf === 1'b1 && count === (exact > 0 ? 12'h7ff : 12'h800), $sformatf(
            "%s: count %0d saturated with ovf for %0d packets", what, $signed(count), exact));
    end
    @(negedge clk);
    #1 check(pkb === 1'b0, {what, ": cap B stops half a clock after cap A"});
    held = count;
    repeat (5) @(posedge clk);
    #1 check(valid === 1'b1 && count === held && pka === 1'b0 && pkb === 1'b0
             && packets_seen == 2 * (clocks - 1), {what, ": count, valid and packets held"});
    charge = 0.0;
  endtask

  // Frames wait for run, and a frame that is already high when run rises is not counted.
  task automatic frame_in_calibration;
    int clocks = 0;
    offset = 3.25 * LSB;
    offset2 = -12.0 * LSB2;
    charge = 0.4;
    reset_and_release();
    fork
      begin
        move_frame(1'b1, 25);
        move_frame(1'b0, 20);
        move_frame(1'b1, 10);
        move_frame(1'b0, 30);
      end
      clocks_to_ready(clocks);
    join
    check_searches(clocks, "frame during the search");
    check(valid === 1'b0 && ci_rst === 1'b1 && count === 12'd0 && packets_seen == 0,
          "frame during the search: not counted after run rises");
    repeat (8) @(posedge clk);
    #1 check(valid === 1'b0 && ci_rst === 1'b1 && packets_seen == 0,
             "frame during the search: its fall after run raises no valid");
    run_frame(0.4, 40, "first frame after the search");
  endtask

  // rst_n or en low in the middle of a frame clears it at once, and the frame still high after
  // the new search is not counted.
  task automatic clear_mid_frame(input bit use_en, input real input_charge, input int clocks, input string what);
    int clocks_ready;
    offset = -6.5 * LSB;
    offset2 = 17.25 * LSB2;
    charge = input_charge;
    move_frame(1'b1, 1);
    repeat (FRAME_LATENCY) @(posedge clk);
    frame_started(what);
    first_packets(what);
    repeat (clocks) @(posedge clk);
    #(PERIOD * 0.6);
    in_frame = 1'b0;
    if (use_en) en = 1'b0;
    else rst_n = 1'b0;
    #1 check(ci_rst === 1'b1 && {pka, pkb} === 2'b00 && count === 12'd0 && valid === 1'b0
             && ovf === 1'b0 && run === 1'b0 && ready === 1'b0, {what, ": frame cleared at once"});
    clear_reference();
    repeat (5) @(posedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    rst_n = 1'b1;
    clocks_to_ready(clocks_ready);
    check_searches(clocks_ready, what);
    repeat (10) @(posedge clk);
    #1 check(valid === 1'b0 && ci_rst === 1'b1 && packets_seen == 0, {what, ": frame left high is not counted"});
    move_frame(1'b0, 0);
    repeat (6) @(posedge clk);
    #1 check(valid === 1'b0 && ci_rst === 1'b1 && packets_seen == 0, {what, ": its fall raises no valid"});
  endtask

  initial begin
    // Offsets in quarter steps from two LSB below the range to two above, ties included, with
    // the integrator's offset swept the other way.
    for (int quarter = -136; quarter <= 132; quarter++)
      power_up(quarter * LSB / 4.0, -(quarter + 2) * LSB2 / 4.0, $sformatf("offset %0d/4 LSB", quarter));

    mid_scale();

    // en low in the wait, in evaluate, with strobe high in and after evaluate, in the follower
    // phase and in run mode
    en_pulse(5, 100.0, 7.25 * LSB, -20.5 * LSB2);
    en_pulse(24, 700.0, -3.5 * LSB, 31.75 * LSB2);
    en_pulse(42, 600.0, 20.0 * LSB, -33.0 * LSB2);
    en_pulse(51, 100.0, -31.0 * LSB, 0.25 * LSB2);
    en_pulse(53, 300.0, 31.25 * LSB, 5.5 * LSB2);
    en_pulse(80, 300.0, 0.3 * LSB, -0.75 * LSB2);

    // Frames back to back after a search, at inputs of both signs, an empty frame, then the
    // count saturating both ways
    power_up(2.0 * LSB, -7.0 * LSB2, "before the frames");
    run_frame(0.3, 60, "frame at +0.3");
    run_frame(-0.45, 25, "frame at -0.45");
    run_frame(0.0, 33, "frame at zero");
    run_frame(0.97, 20, "frame at +0.97");
    run_frame(-0.8, 2, "frame of two clocks");
    run_frame(0.2, 1, "frame of one clock");
    run_frame(0.9, 1300, "frame above +2047");
    run_frame(-0.9, 1300, "frame below -2048");
    run_frame(0.8, 1280, "frame reaching +2047");
    run_frame(-0.25, 8, "frame after an overflow");

    frame_in_calibration();
    clear_mid_frame(1'b1, 0.6, 30, "en low mid-frame");
    run_frame(-0.35, 30, "frame after en");
    clear_mid_frame(1'b0, -0.95, 1200, "rst_n low mid-frame after ovf");
    run_frame(0.15, 30, "frame after rst_n");

    $display("checks %0d failed %0d", checks, failed);
    $finish;
  end

endmodule
