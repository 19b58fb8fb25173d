// Vector wrapper of the search logic for ngspice's d_cosim, which connects one input and one output vector.
`timescale 1ns / 1ns

// d_cosim lists a vector's most significant bit first, so the instance line reads
// [clk rst_n en cal_en cmp cmp2 frame]
// [t5 t4 t3 t2 t1 t0 run eval strobe ready sat u5 u4 u3 u2 u1 u0 sat2 pka pkb ci_rst
//  c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid ovf].
// Icarus's shim passes at most 32 bits a port and hangs on a wider one, so the outputs are two
// ports, which d_cosim joins in the order of their declaration.
module meason_sar_cosim (
    input  logic [6:0]  pins_in,
    output logic [20:0] pins_out,
    output logic [13:0] count_out
);

  logic [5:0] trim, trim2;
  logic [11:0] count;
  logic run, eval, strobe, ready, sat;
  logic sat2, pka, pkb, ci_rst, valid, ovf;
  logic start_edge;
  logic rst_n;

  // SIMULATION START
  // d_cosim sets every input to 0 before the processes start, so a reset pin that is low from
  // time zero never shows a falling edge. Holding it high for the first nanosecond gives one.
  initial begin
    start_edge = 1'b1;
    #1 start_edge = 1'b0;
  end

  assign rst_n = pins_in[5] | start_edge;

  meason_sar search (
      .clk   (pins_in[6]),
      .rst_n (rst_n),
      .en    (pins_in[4]),
      .cal_en(pins_in[3]),
      .cmp   (pins_in[2]),
      .trim  (trim),
      .run   (run),
      .eval  (eval),
      .strobe(strobe),
      .ready (ready),
      .sat   (sat),
      .cmp2  (pins_in[1]),
      .frame (pins_in[0]),
      .trim2 (trim2),
      .sat2  (sat2),
      .pka   (pka),
      .pkb   (pkb),
      .ci_rst(ci_rst),
      .count (count),
      .valid (valid),
      .ovf   (ovf)
  );

  assign pins_out = {trim, run, eval, strobe, ready, sat, trim2, sat2, pka, pkb, ci_rst};
  assign count_out = {count, valid, ovf};

endmodule
