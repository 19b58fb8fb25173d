// Search logic against linear comparator models, with a frame and an en pulse after ready.
`timescale 1ns / 1ns

module sar_restart_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic cal_en = 1'b1;
  logic cmp;
  logic cmp2 = 1'b0;
  logic frame = 1'b0;
  logic [5:0] trim, trim2;
  logic [11:0] count;
  logic run, eval, strobe, ready, sat;
  logic sat2, pka, pkb, ci_rst, valid, ovf;
  real trip;       // code at which the residual offset crosses zero
  real trip2;      // the same for the integrator
  int issued = 0;  // net packets of the enabled half clocks
  int passed = 0;
  int failed = 0;

  meason_sar dut (.*);

  always #500 clk = ~clk;

  // The half unit lowers the residual by half an LSB while eval is high.
  always @(posedge strobe) cmp = (real'(trim) - (eval ? 0.5 : 0.0)) > trip;

  // The integrator's sign is taken after each edge, sets the packet of the half clock that
  // begins there if its cap is enabled, and shows on cmp2 from 20 ns on. Outside evaluate it is
  // low after every fourth edge, which gives three plus packets for every minus one.
  int edges = 0;

  always @(clk) begin : integrator
    logic sign;
    edges++;
    #1 sign = eval ? (real'(trim2) - 0.5) > trip2 : (edges % 4 != 0);
    if ((clk ? pka : pkb) === 1'b1) issued += sign ? 1 : -1;
    #19 cmp2 = sign;
  end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ns (trim %0d, trim2 %0d, ready %b, run %b, sat %b, sat2 %b, count %0d, valid %b)",
               what, $time, trim, trim2, ready, run, sat, sat2, $signed(count), valid);
    end
  endtask

  task automatic power_up(input real code, input int expect_code, input real code2, input int expect_code2);
    time start;
    trip = code;
    trip2 = code2;
    start = $time;
    wait (ready === 1'b1);
    check($time - start < 72_000, "ready within 72 clocks of the reset release");
    check(trim == 6'(expect_code), $sformatf("nearest code %0d for a trip at %f", expect_code, code));
    check(trim2 == 6'(expect_code2), $sformatf("nearest integrator code %0d for a trip at %f", expect_code2, code2));
    check(run === 1'b1 && sat === 1'b0 && sat2 === 1'b0 && eval === 1'b0, "run mode after the search");
  endtask

  initial begin
    cmp = 1'b0;
    #12_000 rst_n = 1'b1;
    power_up(40.3, 40, 20.6, 21);

    // one frame of 30 clocks, counted once the synchronised frame falls
    #5_200 frame = 1'b1;
    wait (ci_rst === 1'b0);
    issued = 0;
    #30_000 frame = 1'b0;
    wait (valid === 1'b1);
    #2 check($signed(count) == issued && issued > 20 && ovf === 1'b0 && ci_rst === 1'b1,
             $sformatf("count of the frame equals the %0d packets issued", issued));

    // en low resets the search and drops ready at once
    #5_000 en = 1'b0;
    #1;
    check(ready === 1'b0 && run === 1'b0, "en low drops ready and run");
    check(count === 12'd0 && valid === 1'b0 && ci_rst === 1'b1, "en low clears the count and valid");
    #10_000 en = 1'b1;
    power_up(40.7, 41, 9.2, 9);

    // a trip past the range ends at a rail and raises sat
    rst_n = 1'b0;
    #2_000 rst_n = 1'b1;
    trip = 70.0;
    trip2 = -5.0;
    wait (ready === 1'b1);
    check(trim == 6'd63 && sat === 1'b1, "sat at code 63");
    check(trim2 == 6'd0 && sat2 === 1'b1, "sat2 at code 0");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
