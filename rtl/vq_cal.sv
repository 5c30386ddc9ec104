`timescale 1ns / 1ps

module vq_cal (
  input  logic clk,
  input  logic pd,
  input  logic en,
  input  logic cmp,
  output logic active,
  output logic done,
  output logic cal_error,
  output logic cmp_en,
  output logic code4,
  output logic code3,
  output logic code2,
  output logic code1,
  output logic code0
);

  localparam logic [2:0] LAST_SETTLE_CYCLE = 3'd7;
  localparam logic [1:0] DECISION_PHASE = 2'd2;
  localparam logic [4:0] MID_SCALE = 5'b10000;

  typedef enum logic [1:0] {SETTLE, SEARCH, FINISHED} state_t;

  logic gated_clk;
  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic reset_n;
  logic enable_clear;

  state_t state;
  logic [2:0] settle_count;
  logic [2:0] bit_index;
  logic [1:0] phase;
  logic [4:0] code;
  logic [4:0] final_code;
  logic done_flag;
  logic error_flag;

  // clock stopped ahead of every flop in power-down
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(~pd),
    .GCLK(gated_clk)
  );

  // reset synchroniser
  always_ff @(posedge gated_clk or posedge pd)
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // en low clears the synchroniser at once, so a glitch between clock edges
  // still drops active and restarts the calibration
  assign enable_clear = pd | ~en;

  always_ff @(posedge gated_clk or posedge enable_clear)
    if (enable_clear) enable_sync <= 2'b00;
    else              enable_sync <= {enable_sync[0], 1'b1};

  assign active = enable_sync[1];

  // cmp high means the skew is still positive, which a higher code lowers,
  // so the trial bit is kept on cmp high and cleared on cmp low
  always_comb begin
    final_code = code;
    if (!cmp) final_code[0] = 1'b0;
  end

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state        <= SETTLE;
      settle_count <= '0;
      bit_index    <= 3'd4;
      phase        <= '0;
      code         <= MID_SCALE;
      done_flag    <= 1'b0;
      error_flag   <= 1'b0;
    end else if (!active) begin
      state        <= SETTLE;
      settle_count <= '0;
      bit_index    <= 3'd4;
      phase        <= '0;
      code         <= MID_SCALE;
      done_flag    <= 1'b0;
      error_flag   <= 1'b0;
    end else begin
      case (state)
        SETTLE:
          if (settle_count == LAST_SETTLE_CYCLE) begin
            state <= SEARCH;
            phase <= '0;
          end else begin
            settle_count <= settle_count + 3'd1;
          end

        SEARCH:
          if (phase != DECISION_PHASE) begin
            phase <= phase + 2'd1;
          end else if (bit_index == 3'd0) begin
            code       <= final_code;
            state      <= FINISHED;
            done_flag  <= 1'b1;
            error_flag <= (final_code == 5'd0) || (final_code == 5'd31);
          end else begin
            if (!cmp) code[bit_index] <= 1'b0;
            code[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
            phase     <= '0;
          end

        default: ;
      endcase
    end

  // done drops with active, ahead of the synchronous clear
  assign done      = done_flag & active;
  assign cal_error = error_flag & active;
  assign cmp_en    = (state == SEARCH);

  assign {code4, code3, code2, code1, code0} = code;

endmodule
