// ------------------------------------------------------------------------
// rd_sweep.sv: burst pacing of a training sweep
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_sweep
  import rd_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,

  // control
  input  logic       run_i,
  input  logic       start_i,
  input  logic [6:0] length_i,
  input  logic       stop_i,

  // burst engine
  output logic       cmd_o,
  input  logic       apply_i,
  input  logic       result_valid_i,

  // progress
  output logic [6:0] apply_index_o,
  output logic [6:0] result_index_o,
  output logic       drained_o,
  output logic       finished_o
);

  localparam int unsigned Period = BurstWords + GapMin;

  logic [6:0] length_q, issue_q, issue_d, apply_q, apply_d, result_q, result_d;
  logic [2:0] timer_q, timer_d;
  logic       stop_q, stop_d;

  // ----------------------------------------------------------------------
  // Issue and count
  // ----------------------------------------------------------------------

  // The trainer raises stop_i from its registered tracks, a word clock after the result that ended
  // the search, so stop_i blocks the command at once.
  assign cmd_o = run_i && !stop_q && !stop_i && issue_q < length_q && timer_q == '0;

  always_comb begin
    issue_d  = issue_q + 7'(cmd_o);
    apply_d  = apply_q + 7'(run_i && apply_i);
    result_d = result_q + 7'(run_i && result_valid_i);
    stop_d   = stop_q | (run_i && stop_i);

    timer_d = timer_q;
    if (cmd_o)                        timer_d = 3'(Period - 1);
    else if (run_i && timer_q != '0)  timer_d = timer_q - 3'd1;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      length_q <= '0;
      issue_q  <= '0;
      apply_q  <= '0;
      result_q <= '0;
      timer_q  <= '0;
      stop_q   <= 1'b0;
    end else if (start_i) begin
      length_q <= length_i;
      issue_q  <= '0;
      apply_q  <= '0;
      result_q <= '0;
      timer_q  <= '0;
      stop_q   <= 1'b0;
    end else begin
      issue_q  <= issue_d;
      apply_q  <= apply_d;
      result_q <= result_d;
      timer_q  <= timer_d;
      stop_q   <= stop_d;
    end
  end

  // ----------------------------------------------------------------------
  // Progress
  // ----------------------------------------------------------------------

  // Drained counts this word clock's apply and result, so that the sequencer can start the next
  // sweep on the edge that returns the last result.
  assign apply_index_o  = apply_q;
  assign result_index_o = result_q;
  assign drained_o      = result_d == issue_d && apply_d == issue_d && !cmd_o;
  assign finished_o     = drained_o && (stop_q || issue_d == length_q);

endmodule
