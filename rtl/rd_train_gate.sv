// ------------------------------------------------------------------------
// rd_train_gate.sv: gate step of read training
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_train_gate
  import rd_pkg::*;
#(
  parameter int unsigned GateWait = 40
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,

  // burst engine
  output logic                 cmd_o,
  output logic                 wide_o,
  output logic [4:0]           gate_slot_o,
  input  logic                 seen_i,
  input  logic                 result_valid_i,
  input  logic                 result_complete_i,

  // result
  output logic                 done_o,
  output logic                 fail_o,
  output train_error_e         error_o
);

  localparam int unsigned GateLead    = 4;
  localparam int unsigned VerifyCount = 2;

  typedef enum logic [2:0] {
    GtIdle, GtIssue, GtWait, GtDrain, GtRest, GtVerifyIssue, GtVerifyWait, GtDone
  } gate_state_e;

  gate_state_e   state_q, state_d;
  train_error_e  error_q, error_d;
  logic [5:0]    count_q, count_d;
  logic [4:0]    slot_q, slot_d;
  logic [1:0]    verify_q, verify_d;
  logic          wide_q, wide_d, fail_q, fail_d;

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  always_comb begin
    state_d  = state_q;
    error_d  = error_q;
    count_d  = count_q;
    slot_d   = slot_q;
    verify_d = verify_q;
    wide_d   = wide_q;
    fail_d   = fail_q;
    cmd_o    = 1'b0;

    unique case (state_q)
      GtIdle, GtDone: ;

      // first rck with the gate open wide
      GtIssue: begin
        cmd_o   = 1'b1;
        wide_d  = 1'b1;
        count_d = '0;
        state_d = GtWait;
      end

      GtWait: begin
        count_d = count_q + 6'd1;
        if (seen_i) begin
          // The first rck is seen two slots after its own slot, and the gate enable is registered
          // once more, so the gate opens one slot ahead of that rck's slot.
          if (count_q < 6'(GateLead + 1) || count_q > 6'(GateLead + 24)) begin
            error_d = ErrGateSlot;
            fail_d  = 1'b1;
          end else begin
            slot_d  = 5'(count_q - 6'(GateLead));
            count_d = '0;
            state_d = GtDrain;
          end
        end else if (count_q == 6'(GateWait)) begin
          error_d = ErrGateNoStrobe;
          fail_d  = 1'b1;
        end
      end

      // hold the gate open over the rest of the burst, then idle
      GtDrain: begin
        count_d = count_q + 6'd1;
        if (count_q == 6'd8) begin
          wide_d  = 1'b0;
          count_d = '0;
          state_d = GtRest;
        end
      end

      GtRest: begin
        count_d = count_q + 6'd1;
        if (count_q == 6'd16) begin
          verify_d = '0;
          state_d  = GtVerifyIssue;
        end
      end

      // verify bursts at the placed gate
      GtVerifyIssue: begin
        cmd_o   = 1'b1;
        count_d = '0;
        state_d = GtVerifyWait;
      end

      GtVerifyWait: begin
        count_d = count_q + 6'd1;
        if (result_valid_i) begin
          if (!result_complete_i) begin
            error_d = ErrGateVerify;
            fail_d  = 1'b1;
          end else if (verify_q == 2'(VerifyCount - 1)) begin
            state_d = GtDone;
          end else begin
            verify_d = verify_q + 2'd1;
            state_d  = GtVerifyIssue;
          end
        end else if (count_q == 6'd63) begin
          error_d = ErrGateVerify;
          fail_d  = 1'b1;
        end
      end

      default: state_d = GtIdle;
    endcase

    if (fail_d) begin
      wide_d  = 1'b0;
      state_d = GtIdle;
    end

    if (start_i) begin
      state_d = GtIssue;
      error_d = ErrNone;
      fail_d  = 1'b0;
      slot_d  = 5'd1;
      wide_d  = 1'b0;
    end else if (abort_i) begin
      state_d = GtIdle;
      wide_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= GtIdle;
      error_q  <= ErrNone;
      count_q  <= '0;
      slot_q   <= 5'd1;
      verify_q <= '0;
      wide_q   <= 1'b0;
      fail_q   <= 1'b0;
    end else begin
      state_q  <= state_d;
      error_q  <= error_d;
      count_q  <= count_d;
      slot_q   <= slot_d;
      verify_q <= verify_d;
      wide_q   <= wide_d;
      fail_q   <= fail_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign wide_o      = wide_q;
  assign gate_slot_o = slot_q;
  assign done_o      = state_q == GtDone;
  assign fail_o      = fail_q;
  assign error_o     = error_q;

endmodule
