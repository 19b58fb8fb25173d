// Reset test of the search logic: no output may be unknown during reset or after it.
`timescale 1ns / 1ns

module meason_sar_reset_tb;

  localparam realtime PERIOD = 1000.0;
  localparam int RESET_CLOCKS = 10;
  localparam int FRAME_CLOCK = 75;  // after the release, once run is high
  localparam int FRAME_CLOCKS = 20;
  localparam int EN_CLOCK = 100;  // en low for two clocks, in run mode
  localparam int AFTER_CLOCKS = 120;
  localparam realtime SETTLE = 100.0;  // from rst_n low to the first look
  localparam realtime DECISION = 21.0;  // integrator's comparator after each clock edge
  localparam int OUTPUTS = 35;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'b1;
  logic cal_en = 1'b1;
  logic cmp = 1'bx;
  logic cmp2 = 1'bx;
  logic frame = 1'bx;
  logic [5:0] trim, trim2;
  logic [11:0] count;
  logic run, eval, strobe, ready, sat;
  logic sat2, pka, pkb, ci_rst, valid, ovf;
  logic watching = 1'b0;
  logic released = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;

  meason_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .cal_en(cal_en),
      .cmp(cmp),
      .trim(trim),
      .run(run),
      .eval(eval),
      .strobe(strobe),
      .ready(ready),
      .sat(sat),
      .cmp2(cmp2),
      .frame(frame),
      .trim2(trim2),
      .sat2(sat2),
      .pka(pka),
      .pkb(pkb),
      .ci_rst(ci_rst),
      .count(count),
      .valid(valid),
      .ovf(ovf)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic string name(input int index);
    case (index)
      0: return "ovf";
      1: return "valid";
      14: return "ci_rst";
      15: return "pkb";
      16: return "pka";
      17: return "sat2";
      24: return "sat";
      25: return "ready";
      26: return "strobe";
      27: return "eval";
      28: return "run";
      default:
        if (index < 14) return $sformatf("count[%0d]", index - 2);
        else if (index < 24) return $sformatf("trim2[%0d]", index - 18);
        else return $sformatf("trim[%0d]", index - 29);
    endcase
  endfunction

  // Every change of an output is looked at, so a passing X counts too.
  wire [OUTPUTS-1:0] outputs = {trim, run, eval, strobe, ready, sat, trim2, sat2, pka, pkb, ci_rst, count,
                                valid, ovf};

  always @(outputs or watching)
    if (watching)
      for (int i = 0; i < OUTPUTS; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  // cmp toggles at each strobe once reset is over. cmp2 is drawn after every clock edge, high
  // three times in four, so the count moves.
  integer seed = 7;

  always @(posedge strobe) if (released) cmp = (cmp === 1'b1) ? 1'b0 : 1'b1;
  always @(clk) if (released) #(DECISION) cmp2 = ($random(seed) & 3) != 0;

  initial begin
    #(PERIOD * 1.2) rst_n = 1'b0;
    #(SETTLE) watching = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    #(PERIOD / 4) begin
      rst_n = 1'b1;
      cmp = 1'b0;
      cmp2 = 1'b0;
      frame = 1'b0;
      released = 1'b1;
    end
    repeat (FRAME_CLOCK) @(posedge clk);
    #(PERIOD * 0.3) frame = 1'b1;
    repeat (FRAME_CLOCKS) @(posedge clk);
    #(PERIOD * 0.3) frame = 1'b0;
    repeat (EN_CLOCK - FRAME_CLOCK - FRAME_CLOCKS) @(posedge clk);
    #(PERIOD * 0.6) en = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) en = 1'b1;
    repeat (AFTER_CLOCKS - EN_CLOCK - 2) @(posedge clk);
    #(PERIOD / 2) watching = 1'b0;
    for (int i = 0; i < OUTPUTS; i++) if (unknown[i]) $display("unknown output %s", name(i));
    $display("unknown outputs %0d of %0d", $countones(unknown), OUTPUTS);
    $finish;
  end

endmodule
