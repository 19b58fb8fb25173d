// Power-up offset search of the Meason channel: one trim bit a step, decided by the comparator.
`timescale 1ns / 1ns

module meason_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,      // low acts as a reset
    input  logic       cal_en,  // low applies mid-scale without a search
    input  logic       cmp,     // high when out is above vcm
    output logic [5:0] trim,
    output logic       run,
    output logic       eval,
    output logic       strobe,
    output logic       ready,
    output logic       sat
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam int WAIT_CLOCKS = 20;       // from rst_n, for the bias to start
  localparam int SYNC_STAGES = 2;
  localparam logic [2:0] EVAL_FIRST = 3'd3;
  localparam logic [2:0] EVAL_LAST = 3'd6; // strobe and decision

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
      eval       <= 1'b0;
      run        <= 1'b0;
      ready      <= 1'b0;
      sat        <= 1'b0;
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

          // Keep the trial bit while out stays below vcm, then try the next one.
          if (phase == EVAL_LAST) begin
            trim[bit_index] <= ~cmp;
            if (bit_index != 3'd0) trim[bit_index-3'd1] <= 1'b1;
          end

          if (phase == 3'd7) begin
            if (bit_index == 3'd0) begin
              state <= RUN;
              run   <= 1'b1;
              ready <= 1'b1;
              sat   <= (trim == 6'b000000) || (trim == 6'b111111);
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

  // STROBE
  // Raised on the falling edge inside the last evaluate clock, so the integration lasts 3.5 clocks.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) strobe <= 1'b0;
    else strobe <= (state == SEARCH) && (phase == EVAL_LAST);
  end

endmodule
