// Reset test of the offset search: no output may be unknown during reset or after it.
`timescale 1ns / 1ns

module meason_sar_reset_tb;

  localparam realtime PERIOD = 1000.0;
  localparam int RESET_CLOCKS = 10;
  localparam int AFTER_CLOCKS = 30;
  localparam realtime SETTLE = 100.0;  // from rst_n low to the first look
  localparam int OUTPUTS = 11;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'b1;
  logic cal_en = 1'b1;
  logic cmp = 1'bx;
  logic [5:0] trim;
  logic run, eval, strobe, ready, sat;
  logic watching = 1'b0;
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
      .sat(sat)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic string name(input int index);
    case (index)
      0: return "sat";
      1: return "ready";
      2: return "strobe";
      3: return "eval";
      4: return "run";
      default: return $sformatf("trim[%0d]", index - 5);
    endcase
  endfunction

  // Every change of an output is looked at, so a passing X counts too.
  wire [OUTPUTS-1:0] outputs = {trim, run, eval, strobe, ready, sat};

  always @(outputs or watching)
    if (watching)
      for (int i = 0; i < OUTPUTS; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  // cmp toggles at each strobe once reset is over.
  always @(posedge strobe) if (rst_n === 1'b1) cmp = (cmp === 1'b1) ? 1'b0 : 1'b1;

  initial begin
    #(PERIOD * 1.2) rst_n = 1'b0;
    #(SETTLE) watching = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    #(PERIOD / 4) begin
      rst_n = 1'b1;
      cmp = 1'b0;
    end
    repeat (AFTER_CLOCKS) @(posedge clk);
    #(PERIOD / 2) watching = 1'b0;
    for (int i = 0; i < OUTPUTS; i++) if (unknown[i]) $display("unknown output %s", name(i));
    $display("unknown outputs %0d of %0d", $countones(unknown), OUTPUTS);
    $finish;
  end

endmodule
