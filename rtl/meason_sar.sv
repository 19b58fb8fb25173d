// Power-up offset searches of the Meason channel and its integrator, then the integrator's frames.
`timescale 1ns / 1ns

module meason_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,      // low acts as a reset
    input  logic        cal_en,  // low applies mid-scale without a search
    input  logic        cmp,     // high when out is above vcm
    output logic [5:0]  trim,
    output logic        run,
    output logic        eval,
    output logic        strobe,
    output logic        ready,
    output logic        sat,
    input  logic        cmp2,    // sign of the packet of the half clock that ends at this edge, high for plus
    input  logic        frame,   // asynchronous
    output logic [5:0]  trim2,
    output logic        sat2,
    output logic        pka,     // cap A packet in the half clock after this rising edge
    output logic        pkb,     // cap B packet in the half clock after this falling edge
    output logic        ci_rst,
    output logic [11:0] count,   // two's complement
    output logic        valid,
    output logic        ovf
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam int WAIT_CLOCKS = 20;       // from rst_n, for the bias to start
  localparam int SYNC_STAGES = 2;
  localparam logic [2:0] EVAL_FIRST = 3'd3;
  localparam logic [2:0] EVAL_LAST = 3'd6; // strobe and decision
  localparam logic [11:0] COUNT_MAX = 12'h7ff;
  localparam logic [11:0] COUNT_MIN = 12'h800;

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    RUN
  } state_t;

  state_t     state;
  logic [4:0] wait_count;
  logic [2:0] phase;
  logic [2:0] bit_index;
  logic [SYNC_STAGES-1:0] reset_sync;
  logic       reset_n;
  logic       clear_n;  // rst_n and en, the synchroniser's only asynchronous clear
  logic [SYNC_STAGES-1:0] frame_sync;
  logic       frame_last;
  logic       frame_rise;
  logic       frame_fall;
  logic       frame_start;
  logic       framing;  // from the frame's start to its end, the ci_rst clock included
  logic       plus_a;   // cap A's packet of this clock, its sign taken at the falling edge
  logic       minus_a;
  logic       plus_b;
  logic       minus_b;
  logic [2:0] packets;  // net packets of the last clock, -2 to +2
  logic [12:0] count_sum;

  // RESET SYNCHRONIZER
  // en and rst_n both assert at once and release on the clock, so a release close to an edge cannot split the state.
  // A glitch of the AND when rst_n and en cross can only be a short release, which the second stage does not pass on.
  assign clear_n = rst_n & en;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[SYNC_STAGES-2:0], 1'b1};
  end

  assign reset_n = reset_sync[SYNC_STAGES-1];

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= WAIT;
      wait_count <= '0;
      phase      <= '0;
      bit_index  <= 3'd5;
      trim       <= MID_SCALE;
      trim2      <= MID_SCALE;
      eval       <= 1'b0;
      run        <= 1'b0;
      ready      <= 1'b0;
      sat        <= 1'b0;
      sat2       <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (wait_count == 5'(WAIT_CLOCKS - SYNC_STAGES - 1)) begin
            if (cal_en) begin
              state <= SEARCH;
            end else begin
              state <= RUN;
              run   <= 1'b1;
              ready <= 1'b1;
            end
          end else begin
            wait_count <= wait_count + 5'd1;
          end
        end

        SEARCH: begin
          phase <= phase + 3'd1;
          eval  <= (phase >= EVAL_FIRST - 3'd1) && (phase < EVAL_LAST);

          // Keep the trial bit while out stays below vcm, then try the next one. cmp2 sampled
          // here is the integrator's decision at the strobe edge, so both searches integrate alike.
          if (phase == EVAL_LAST) begin
            trim[bit_index]  <= ~cmp;
            trim2[bit_index] <= ~cmp2;
            if (bit_index != 3'd0) begin
              trim[bit_index-3'd1]  <= 1'b1;
              trim2[bit_index-3'd1] <= 1'b1;
            end
          end

          if (phase == 3'd7) begin
            if (bit_index == 3'd0) begin
              state <= RUN;
              run   <= 1'b1;
              ready <= 1'b1;
              sat   <= (trim == 6'b000000) || (trim == 6'b111111);
              sat2  <= (trim2 == 6'b000000) || (trim2 == 6'b111111);
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        RUN: ;

        default: state <= WAIT;
      endcase
    end
  end

  // FRAME SYNCHRONIZER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      frame_sync <= '0;
      frame_last <= 1'b0;
    end else begin
      frame_sync <= {frame_sync[SYNC_STAGES-2:0], frame};
      frame_last <= frame_sync[SYNC_STAGES-1];
    end
  end

  assign frame_rise = frame_sync[SYNC_STAGES-1] & ~frame_last;
  assign frame_fall = ~frame_sync[SYNC_STAGES-1] & frame_last;
  assign frame_start = !framing && run && frame_rise;

  // FRAMES
  // A frame that is already high when run rises shows no rising edge, so it is not counted.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      framing <= 1'b0;
      ci_rst  <= 1'b1;
      valid   <= 1'b0;
      pka     <= 1'b0;
    end else if (framing && frame_fall) begin
      framing <= 1'b0;
      ci_rst  <= 1'b1;
      valid   <= 1'b1;
      pka     <= 1'b0;
    end else if (frame_start) begin
      framing <= 1'b1;
      valid   <= 1'b0;
    end else if (framing) begin
      ci_rst <= 1'b0;
      pka    <= 1'b1;
    end
  end

  // CAP B AND PACKET SIGNS
  // ci_rst comes from the rising edge half a clock before, so cap B starts and stops half a clock
  // after cap A. The analog block captures each packet's sign a few ns after the edge that starts
  // its half clock and holds it on cmp2 through the edge that ends it. Cap A's sign is therefore
  // read at the falling edge and kept for the count, and cap B's at the rising edge itself.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pkb     <= 1'b0;
      plus_a  <= 1'b0;
      minus_a <= 1'b0;
    end else begin
      pkb     <= !ci_rst;
      plus_a  <= pka && cmp2;
      minus_a <= pka && !cmp2;
    end
  end

  assign plus_b = pkb && cmp2;
  assign minus_b = pkb && !cmp2;

  // COUNTER
  // Both packets of a clock are added on the rising edge that ends it, the last pair on the
  // edge that raises valid. The count saturates on the clock's sum.
  assign packets = 3'(plus_a) - 3'(minus_a) + 3'(plus_b) - 3'(minus_b);
  assign count_sum = {count[11], count} + {{10{packets[2]}}, packets};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      ovf   <= 1'b0;
    end else if (frame_start) begin
      count <= '0;
      ovf   <= 1'b0;
    end else if (!ci_rst) begin
      if (count_sum[12] == count_sum[11]) begin
        count <= count_sum[11:0];
      end else begin
        count <= count_sum[12] ? COUNT_MIN : COUNT_MAX;
        ovf   <= 1'b1;
      end
    end
  end

  // STROBE
  // Raised on the falling edge inside the last evaluate clock, so the integration lasts 3.5 clocks.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) strobe <= 1'b0;
    else strobe <= (state == SEARCH) && (phase == EVAL_LAST);
  end

endmodule
