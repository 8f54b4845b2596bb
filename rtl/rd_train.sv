// ------------------------------------------------------------------------
// rd_train.sv: read-training sequencer for one byte
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_train
  import rd_pkg::*;
#(
  parameter int unsigned GateBudget    = 160,
  parameter int unsigned CoarseBudget  = 520,
  parameter int unsigned DeskewBudget  = 1360,
  parameter int unsigned GateWait      = 40,
  parameter int unsigned StarveShift   = 4,
  parameter int unsigned PartialLength = 48,
  parameter int unsigned DcdGain       = 24
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,

  // burst engine
  output logic                 cmd_o,
  output logic                 wide_o,
  output logic [4:0]           gate_slot_o,
  input  logic                 apply_i,
  input  logic                 seen_i,
  input  logic                 result_valid_i,
  input  logic                 result_complete_i,
  input  logic [Bits-1:0]      even_pass_i,
  input  logic [Bits-1:0]      odd_pass_i,

  // codes
  output logic [3:0]           starve_o,
  output logic [2:0]           dcd_o,
  output logic [Bits*6-1:0]    deskew_o,
  output logic [1:0]           dsk_step_o,

  // status
  output logic                 busy_o,
  output logic                 done_o,
  output logic                 fail_o,
  output logic [1:0]           step_o,
  output logic [3:0]           error_o,
  output logic                 split_o,
  output logic [11:0]          word_clocks_o
);

  typedef enum logic [2:0] {
    StIdle, StGate, StCoarse, StDeskew, StFinal, StDone, StFail
  } train_state_e;

  // ----------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------

  train_state_e  state_q, state_d;
  logic          busy, abort, fail_request, gate_start, coarse_start, deskew_start, final_start;

  logic          gate_cmd, gate_done, gate_fail;
  train_error_e  gate_error;

  logic          coarse_sweep_start, coarse_run, coarse_stop, coarse_split, coarse_done, coarse_fail;
  logic [6:0]    coarse_length;
  logic [3:0]    coarse_starve, target_starve;
  logic [2:0]    target_dcd;
  logic [1:0]    target_dsk_step;
  logic [Bits*6-1:0] coarse_deskew;
  train_error_e  coarse_error;

  logic          deskew_sweep_start, deskew_run, deskew_stop, deskew_split, deskew_done, deskew_fail;
  logic [6:0]    deskew_length;
  logic [3:0]    deskew_starve;
  logic [1:0]    deskew_step;
  logic [Bits*6-1:0] deskew_probe, best_lo, best_hi, found, shift;
  logic [Bits-1:0]   cut_lo, cut_hi, unresolved;
  logic [5:0]    delta_late, delta_early;
  logic          delta_late_ok, delta_early_ok;
  train_error_e  deskew_error;

  logic          final_done, final_fail;
  logic [3:0]    final_starve;
  logic [Bits*6-1:0] final_deskew;
  train_error_e  final_error;

  logic          sweep_cmd, sweep_drained, sweep_finished;
  logic [6:0]    apply_index, result_index;

  assign busy  = state_q == StGate || state_q == StCoarse || state_q == StDeskew || state_q == StFinal;
  assign abort = state_q == StFail;

  rd_train_gate #(
    .GateWait (GateWait)
  ) u_gate (
    .clk_i             (clk_i),
    .rst_ni            (rst_ni),
    .start_i           (gate_start),
    .abort_i           (abort),
    .cmd_o             (gate_cmd),
    .wide_o            (wide_o),
    .gate_slot_o       (gate_slot_o),
    .seen_i            (seen_i),
    .result_valid_i    (result_valid_i),
    .result_complete_i (result_complete_i),
    .done_o            (gate_done),
    .fail_o            (gate_fail),
    .error_o           (gate_error)
  );

  rd_train_coarse #(
    .DcdGain (DcdGain)
  ) u_coarse (
    .clk_i           (clk_i),
    .rst_ni          (rst_ni),
    .start_i         (coarse_start),
    .abort_i         (abort),
    .sweep_start_o   (coarse_sweep_start),
    .sweep_length_o  (coarse_length),
    .sweep_run_o     (coarse_run),
    .sweep_stop_o    (coarse_stop),
    .apply_index_i   (apply_index),
    .result_index_i  (result_index),
    .drained_i       (sweep_drained),
    .finished_i      (sweep_finished),
    .result_valid_i  (result_valid_i),
    .even_pass_i     (even_pass_i),
    .odd_pass_i      (odd_pass_i),
    .probe_starve_o  (coarse_starve),
    .probe_deskew_o  (coarse_deskew),
    .target_starve_o   (target_starve),
    .target_dcd_o      (target_dcd),
    .target_dsk_step_o (target_dsk_step),
    .split_o         (coarse_split),
    .done_o          (coarse_done),
    .fail_o          (coarse_fail),
    .error_o         (coarse_error)
  );

  rd_train_deskew #(
    .StarveShift   (StarveShift),
    .PartialLength (PartialLength)
  ) u_deskew (
    .clk_i            (clk_i),
    .rst_ni           (rst_ni),
    .start_i          (deskew_start),
    .abort_i          (abort),
    .target_starve_i  (target_starve),
    .target_step_i    (target_dsk_step),
    .sweep_start_o    (deskew_sweep_start),
    .sweep_length_o   (deskew_length),
    .sweep_run_o      (deskew_run),
    .sweep_stop_o     (deskew_stop),
    .apply_index_i    (apply_index),
    .result_index_i   (result_index),
    .drained_i        (sweep_drained),
    .finished_i       (sweep_finished),
    .result_valid_i   (result_valid_i),
    .even_pass_i      (even_pass_i),
    .odd_pass_i       (odd_pass_i),
    .probe_starve_o   (deskew_starve),
    .probe_deskew_o   (deskew_probe),
    .probe_step_o     (deskew_step),
    .best_lo_o        (best_lo),
    .best_hi_o        (best_hi),
    .found_o          (found),
    .shift_o          (shift),
    .cut_lo_o         (cut_lo),
    .cut_hi_o         (cut_hi),
    .unresolved_o     (unresolved),
    .delta_late_o     (delta_late),
    .delta_early_o    (delta_early),
    .delta_late_ok_o  (delta_late_ok),
    .delta_early_ok_o (delta_early_ok),
    .split_o          (deskew_split),
    .done_o           (deskew_done),
    .fail_o           (deskew_fail),
    .error_o          (deskew_error)
  );

  rd_train_final u_final (
    .clk_i            (clk_i),
    .rst_ni           (rst_ni),
    .start_i          (final_start),
    .abort_i          (abort),
    .target_starve_i  (target_starve),
    .best_lo_i        (best_lo),
    .best_hi_i        (best_hi),
    .found_i          (found),
    .shift_i          (shift),
    .cut_lo_i         (cut_lo),
    .cut_hi_i         (cut_hi),
    .unresolved_i     (unresolved),
    .delta_late_i     (delta_late),
    .delta_early_i    (delta_early),
    .delta_late_ok_i  (delta_late_ok),
    .delta_early_ok_i (delta_early_ok),
    .starve_o         (final_starve),
    .deskew_o         (final_deskew),
    .done_o           (final_done),
    .fail_o           (final_fail),
    .error_o          (final_error)
  );

  // ----------------------------------------------------------------------
  // Burst pacing
  // ----------------------------------------------------------------------

  logic sweep_run;

  assign sweep_run = (state_q == StCoarse && coarse_run) || (state_q == StDeskew && deskew_run);

  rd_sweep u_sweep (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .run_i          (sweep_run),
    .start_i        (coarse_sweep_start | deskew_sweep_start),
    .length_i       (coarse_sweep_start ? coarse_length : deskew_length),
    .stop_i         (coarse_stop | deskew_stop),
    .apply_i        (apply_i),
    .result_valid_i (result_valid_i),
    .cmd_o          (sweep_cmd),
    .apply_index_o  (apply_index),
    .result_index_o (result_index),
    .drained_o      (sweep_drained),
    .finished_o     (sweep_finished)
  );

  assign cmd_o = (state_q == StGate && gate_cmd) || sweep_cmd;

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  train_step_e   step_q, step_d;
  train_error_e  error_q, error_d;
  logic [10:0]   step_cycles_q, step_cycles_d;
  logic [11:0]   clocks_q, clocks_d;
  logic          done_q, done_d, fail_q, fail_d, split_q, split_d;
  logic          step_over;

  always_comb begin
    unique case (step_q)
      StepGate:   step_over = step_cycles_q >= 11'(GateBudget);
      StepCoarse: step_over = step_cycles_q >= 11'(CoarseBudget);
      StepDeskew: step_over = step_cycles_q >= 11'(DeskewBudget);
      default:    step_over = 1'b0;
    endcase
  end

  // A step's failure and the step time-out both come from registers, so the sequencer takes them
  // a word clock after the step decided, and the mid-code override has no logic in front of it.
  always_comb begin
    train_error_e step_error;
    fail_request = 1'b0;
    step_error   = ErrNone;
    unique case (state_q)
      StGate:   begin fail_request = gate_fail;   step_error = gate_error;   end
      StCoarse: begin fail_request = coarse_fail; step_error = coarse_error; end
      StDeskew: begin fail_request = deskew_fail; step_error = deskew_error; end
      StFinal:  begin fail_request = final_fail;  step_error = final_error;  end
      default: ;
    endcase

    state_d       = state_q;
    step_d        = step_q;
    error_d       = error_q;
    done_d        = done_q;
    fail_d        = fail_q;
    split_d       = split_q | (state_q == StCoarse && coarse_split) | (state_q == StDeskew && deskew_split);
    step_cycles_d = (step_cycles_q == 11'h7FF) ? step_cycles_q : step_cycles_q + 11'd1;
    clocks_d      = (busy && clocks_q != 12'hFFF) ? clocks_q + 12'd1 : clocks_q;
    gate_start    = 1'b0;
    coarse_start  = 1'b0;
    deskew_start  = 1'b0;
    final_start   = 1'b0;

    if (!busy) begin
      if (start_i) begin
        state_d       = StGate;
        step_d        = StepGate;
        step_cycles_d = '0;
        error_d       = ErrNone;
        done_d        = 1'b0;
        fail_d        = 1'b0;
        split_d       = 1'b0;
        clocks_d      = '0;
        gate_start    = 1'b1;
      end
    end else if (fail_request) begin
      error_d = step_error;
      state_d = StFail;
    end else if (step_over && !(state_q == StFinal && final_done)) begin
      unique case (step_q)
        StepGate:   error_d = ErrGateTimeout;
        StepCoarse: error_d = ErrCoarseTimeout;
        default:    error_d = ErrDeskewTimeout;
      endcase
      state_d = StFail;
    end else begin
      unique case (state_q)
        StGate: if (gate_done) begin
          state_d       = StCoarse;
          step_d        = StepCoarse;
          step_cycles_d = '0;
          coarse_start  = 1'b1;
        end
        StCoarse: if (coarse_done) begin
          state_d       = StDeskew;
          step_d        = StepDeskew;
          step_cycles_d = '0;
          deskew_start  = 1'b1;
        end
        StDeskew: if (deskew_done) begin
          state_d     = StFinal;
          final_start = 1'b1;
        end
        default: if (final_done) begin
          state_d = StDone;
          done_d  = 1'b1;
        end
      endcase
    end

    if (state_d == StFail) begin
      done_d = 1'b1;
      fail_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      step_q        <= StepIdle;
      error_q       <= ErrNone;
      step_cycles_q <= '0;
      clocks_q      <= '0;
      done_q        <= 1'b0;
      fail_q        <= 1'b0;
      split_q       <= 1'b0;
    end else begin
      state_q       <= state_d;
      step_q        <= step_d;
      error_q       <= error_d;
      step_cycles_q <= step_cycles_d;
      clocks_q      <= clocks_d;
      done_q        <= done_d;
      fail_q        <= fail_d;
      split_q       <= split_d;
    end
  end

  // ----------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------

  // Each code register has one writer: mid at the start and on a failure, the probe codes as the
  // gate opens for a sweep's burst, and the final choice. The step setting stays at the full step
  // through the coarse step, whose extension counts in its codes, and takes the coarse step's pick
  // as that step ends, between bursts. In the deskew step it goes out with the probe codes, because
  // that step can move the byte to the full step.
  logic [3:0]            starve_q, starve_d;
  logic [2:0]            dcd_q, dcd_d;
  logic [Bits-1:0][5:0]  deskew_q, deskew_d;
  logic [1:0]            dsk_step_q, dsk_step_d;

  always_comb begin
    starve_d   = starve_q;
    dcd_d      = dcd_q;
    deskew_d   = deskew_q;
    dsk_step_d = dsk_step_q;
    if (gate_start || (busy && state_d == StFail)) begin
      starve_d   = StarveMid;
      dcd_d      = DcdMid;
      deskew_d   = {Bits{DeskewMid}};
      dsk_step_d = DskStepTop;
    end else if (state_q == StCoarse && state_d == StDeskew) begin
      dsk_step_d = target_dsk_step;
    end else if (apply_i && state_q == StCoarse && coarse_run) begin
      starve_d = coarse_starve;
      dcd_d    = DcdMid;
      deskew_d = coarse_deskew;
    end else if (apply_i && state_q == StDeskew && deskew_run) begin
      starve_d   = deskew_starve;
      dcd_d      = target_dcd;
      deskew_d   = deskew_probe;
      dsk_step_d = deskew_step;
    end else if (state_q == StFinal && state_d == StDone) begin
      starve_d = final_starve;
      dcd_d    = target_dcd;
      deskew_d = final_deskew;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      starve_q   <= StarveMid;
      dcd_q      <= DcdMid;
      deskew_q   <= {Bits{DeskewMid}};
      dsk_step_q <= DskStepTop;
    end else begin
      starve_q   <= starve_d;
      dcd_q      <= dcd_d;
      deskew_q   <= deskew_d;
      dsk_step_q <= dsk_step_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign starve_o      = starve_q;
  assign dcd_o         = dcd_q;
  assign deskew_o      = deskew_q;
  assign dsk_step_o    = dsk_step_q;
  assign busy_o        = busy;
  assign done_o        = done_q;
  assign fail_o        = fail_q;
  assign step_o        = step_q;
  assign error_o       = error_q;
  assign split_o       = split_q;
  assign word_clocks_o = clocks_q;

endmodule
