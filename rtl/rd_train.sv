// ------------------------------------------------------------------------
// rd_train.sv: read-training sequencer for one byte
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_train
  import rd_pkg::*;
#(
  parameter int unsigned GateBudget    = 160,
  parameter int unsigned CoarseBudget  = 560,
  parameter int unsigned DeskewBudget  = 1320,
  parameter int unsigned GateWait      = 40,
  parameter int unsigned StarveShift   = 4,    // starve codes of the second partial sweep, about 150 ps at fast
  parameter int unsigned PartialLength = 48,
  parameter int unsigned DcdGain       = 24    // dcd codes per v unit, in 1/16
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
  input  logic [Lanes-1:0]     even_pass_i,
  input  logic [Lanes-1:0]     odd_pass_i,

  // codes
  output logic [3:0]           starve_o,
  output logic [2:0]           dcd_o,
  output logic [Lanes*6-1:0]   deskew_o,

  // status
  output logic                 busy_o,
  output logic                 done_o,
  output logic                 fail_o,
  output logic [1:0]           step_o,
  output logic [3:0]           error_o,
  output logic                 split_o,
  output logic [11:0]          word_clocks_o
);

  localparam int unsigned BurstPeriod = BurstWords + GapMin;
  localparam int unsigned GateLead    = 4;
  localparam int unsigned VerifyCount = 2;
  localparam int unsigned RunMin      = 4;     // deskew codes before a pass region counts as a run
  localparam int unsigned ConfirmLen  = 20;    // four edge codes, each probed five times

  typedef enum logic [4:0] {
    StIdle, StGateIssue, StGateWait, StGateDrain, StGateRest, StVerifyIssue, StVerifyWait,
    StSweep, StCoarseScan, StLateScan, StEarlyScan, StCoarseSet, StDeskewScan,
    StPartialLateScan, StPartialEarlyScan, StFinal, StDone, StFail
  } train_state_e;

  typedef enum logic [3:0] {
    SwCoarse, SwExtLate, SwExtEarly, SwMain, SwLateA, SwLateB, SwLateConfirm,
    SwEarlyA, SwEarlyB, SwEarlyConfirm, SwConfirmHi, SwConfirmLo
  } sweep_e;

  typedef enum logic [1:0] {
    TrkIdle = 2'd0,
    TrkWait = 2'd1,
    TrkPass = 2'd2,
    TrkDone = 2'd3
  } track_e;

  // ----------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------

  train_state_e state_q, state_d;
  sweep_e       sweep_q, sweep_d;
  train_step_e  step_q, step_d;
  train_error_e error_q, error_d;

  logic [6:0]  sweep_len_q, sweep_len_d;
  logic [6:0]  issue_q, issue_d, apply_q, apply_d, result_q, result_d;
  logic [2:0]  timer_q, timer_d;
  logic        stop_q, stop_d;
  logic [5:0]  count_q, count_d;
  logic [10:0] step_cycles_q, step_cycles_d;
  logic [11:0] clocks_q, clocks_d;
  logic [4:0]  gate_slot_q, gate_slot_d;
  logic [1:0]  verify_q, verify_d;
  logic        done_q, done_d, fail_q, fail_d, split_q, split_d, wide_q, wide_d;

  logic [3:0]               starve_q, starve_d, target_starve_q, target_starve_d, probe_starve_q, probe_starve_d;
  logic [2:0]               dcd_q, dcd_d, target_dcd_q, target_dcd_d;
  logic [Lanes-1:0][5:0]    deskew_q, deskew_d;

  // coarse sweep and extension
  logic [Lanes-1:0][15:0]   even_mask_q, even_mask_d, odd_mask_q, odd_mask_d;
  logic [2*Lanes-1:0][1:0]  late_track_q, late_track_d, early_track_q, early_track_d;
  logic [2*Lanes-1:0][5:0]  late_in_q, late_in_d, late_out_q, late_out_d;
  logic [2*Lanes-1:0][5:0]  early_in_q, early_in_d, early_out_q, early_out_d;
  logic [Lanes-1:0]         extend_q, extend_d;

  // deskew sweep and partial sweeps
  logic [Lanes-1:0]         run_on_q, run_on_d;
  logic [Lanes-1:0][5:0]    run_lo_q, run_lo_d, best_lo_q, best_lo_d, best_hi_q, best_hi_d;
  logic [Lanes-1:0][6:0]    best_len_q, best_len_d;
  logic [Lanes-1:0][1:0]    runs_q, runs_d;
  logic [Lanes-1:0][1:0]    part_track_q, part_track_d;
  logic [Lanes-1:0]         part_error_q, part_error_d, part_cut_q, part_cut_d, unresolved_q, unresolved_d;
  logic [2:0]               shift_step_q, shift_step_d;
  logic [5:0]               delta_late_q, delta_late_d, delta_early_q, delta_early_d;
  logic                     delta_late_ok_q, delta_late_ok_d, delta_early_ok_q, delta_early_ok_d;
  logic [Lanes-1:0][5:0]    shift_q, shift_d, found_q, found_d;
  logic [Lanes-1:0]         cut_hi_q, cut_hi_d, cut_lo_q, cut_lo_d;
  logic [Lanes-1:0][3:0]    confirm_q, confirm_d, vconfirm_q, vconfirm_d;

  // ----------------------------------------------------------------------
  // Window arithmetic
  // ----------------------------------------------------------------------

  function automatic logic [4:0] first_set(input logic [15:0] mask);
    logic [4:0] index;
    index = 5'd16;
    for (int i = 15; i >= 0; i--) if (mask[i]) index = 5'(i);
    return index;
  endfunction

  function automatic logic [4:0] last_set(input logic [15:0] mask);
    logic [4:0] index;
    index = 5'd16;
    for (int i = 0; i < 16; i++) if (mask[i]) index = 5'(i);
    return index;
  endfunction

  // runs of two codes or more; a lone pass at a window edge is a sample read by chance
  function automatic logic [1:0] mask_runs(input logic [15:0] mask);
    logic [14:0] pairs;
    logic [1:0]  runs;
    pairs = mask[15:1] & mask[14:0];
    runs  = '0;
    for (int i = 0; i < 15; i++) begin
      if (pairs[i] && (i == 0 || !pairs[i - 1]) && runs != 2'd3) runs = runs + 2'd1;
    end
    return runs;
  endfunction

  // A pass at a window edge can be a burst whose only bits outside the eye read right by chance,
  // so each edge code is probed five more times; the edge moves in past the last code that failed.
  function automatic logic [5:0] confirm_shrink(input logic [3:0] confirm);
    logic [5:0] shrink;
    shrink = '0;
    for (int j = 0; j < 4; j++) if (!confirm[j]) shrink = 6'(j + 1);
    return shrink;
  endfunction

  // a strobe shift count is one more than the shift, so it never falls below 1
  function automatic logic [5:0] shift_less(input logic [5:0] shift, input logic [5:0] shrink);
    return (shrink >= shift) ? 6'd1 : shift - shrink;
  endfunction

  function automatic logic [6:0] off_centre(input logic signed [8:0] code);
    logic signed [8:0] diff;
    diff = code - 9'sd31;
    return (diff < 0) ? 7'(-diff) : 7'(diff);
  endfunction

  function automatic logic [5:0] sat_add(input logic [5:0] code, input logic [5:0] step);
    logic [6:0] sum;
    sum = 7'(code) + 7'(step);
    return (sum > 7'd63) ? 6'd63 : sum[5:0];
  endfunction

  // Coarse windows in v = 4 * starve + (32 - deskew), in deskew codes, with a starve code taken
  // as four deskew codes; centre2 is twice a centre and centre4 four times a bit's centre.
  logic signed [10:0]            centre2 [2*Lanes];
  logic signed [11:0]            centre4 [Lanes];
  logic signed [12:0]            centre_sum, duty_sum;
  logic signed [11:0]            centre_min, centre_max;
  logic signed [17:0]            duty_scaled;
  logic signed [12:0]            starve_calc;
  logic signed [9:0]             dcd_calc;

  always_comb begin
    logic [15:0]       mask;
    logic [4:0]        lo, hi;
    logic signed [9:0] v_lo, v_hi;
    centre_min = 12'sd2047;
    centre_max = -12'sd2048;
    duty_sum   = '0;
    for (int lane = 0; lane < Lanes; lane++) begin
      for (int parity = 0; parity < 2; parity++) begin
        mask = (parity != 0) ? odd_mask_q[lane] : even_mask_q[lane];
        lo   = first_set(mask);
        hi   = last_set(mask);
        if (mask != '0) begin
          v_lo = mask[0]  ? 10'sd1 - $signed({4'd0, early_out_q[2*lane+parity]})
                          : $signed({3'd0, lo, 2'd0});
          v_hi = mask[15] ? 10'sd59 + $signed({4'd0, late_out_q[2*lane+parity]})
                          : $signed({3'd0, hi, 2'd0});
        end else if (late_track_q[2*lane+parity] == TrkDone) begin
          v_lo = 10'sd60 + $signed({4'd0, late_in_q[2*lane+parity]});
          v_hi = 10'sd59 + $signed({4'd0, late_out_q[2*lane+parity]});
        end else begin
          v_lo = 10'sd1 - $signed({4'd0, early_out_q[2*lane+parity]});
          v_hi = -$signed({4'd0, early_in_q[2*lane+parity]});
        end
        centre2[2*lane+parity] = 11'(v_lo) + 11'(v_hi);
      end
      centre4[lane] = 12'(centre2[2*lane]) + 12'(centre2[2*lane+1]);
      if (centre4[lane] < centre_min) centre_min = centre4[lane];
      if (centre4[lane] > centre_max) centre_max = centre4[lane];
      duty_sum = duty_sum + 13'(centre2[2*lane]) - 13'(centre2[2*lane+1]);
    end
    centre_sum  = 13'(centre_min) + 13'(centre_max);
    starve_calc = (centre_sum + 13'sd16) >>> 5;
    duty_scaled = 18'(duty_sum) * $signed(18'(DcdGain));
    dcd_calc    = 10'sd4 - 10'((duty_scaled + 18'sd128) >>> 8);
  end

  // final deskew code of each lane, from twice the window centre
  logic signed [8:0] final_code [Lanes];
  logic              width_found;

  always_comb begin
    logic signed [8:0] low [Lanes];
    logic signed [8:0] high [Lanes];
    logic signed [8:0] width, twice;
    width       = '0;
    width_found = 1'b0;
    for (int lane = 0; lane < Lanes; lane++) begin
      low[lane]  = $signed({3'd0, best_lo_q[lane]});
      high[lane] = $signed({3'd0, best_hi_q[lane]});
      // hidden edge from the partial sweep: its own edge there, moved by the strobe's shift
      if (cut_hi_q[lane]) begin
        high[lane] = 9'sd62 - $signed({3'd0, found_q[lane]}) + $signed({3'd0, shift_q[lane]});
      end
      if (cut_lo_q[lane]) begin
        low[lane] = $signed({3'd0, found_q[lane]}) - $signed({3'd0, shift_q[lane]}) + 9'sd1;
      end
    end
    for (int lane = Lanes - 1; lane >= 0; lane--) begin
      if (!unresolved_q[lane]) begin
        width       = high[lane] - low[lane];
        width_found = 1'b1;
      end
    end
    // Every lane's window has the same width at one strobe setting, so a window still cut after
    // the partial sweep is placed from its visible edge and a whole window of the same sweep.
    for (int lane = 0; lane < Lanes; lane++) begin
      if (unresolved_q[lane] && cut_hi_q[lane])      twice = 9'sd2 * low[lane] + width;
      else if (unresolved_q[lane])                   twice = 9'sd2 * high[lane] - width;
      else                                           twice = low[lane] + high[lane];
      final_code[lane] = (twice + 9'sd1) >>> 1;
    end
  end

  // ----------------------------------------------------------------------
  // Probe codes of a sweep
  // ----------------------------------------------------------------------

  function automatic logic [5:0] sat_code(input logic signed [8:0] code);
    if (code < 0)        return 6'd0;
    else if (code > 63)  return 6'd63;
    else                 return code[5:0];
  endfunction

  logic [Lanes-1:0][5:0] probe_deskew;
  logic [5:0]            part_start;

  // A partial sweep StarveShift codes away starts StarveShift - 1 measured strobe shifts in from
  // the main sweep's edge, so that it does not pay a burst for every code of the shift.
  always_comb begin
    logic [8:0] start;
    start = '0;
    if (shift_step_q != 3'd1 && sweep_q == SwLateA && delta_late_ok_q) begin
      start = 9'(delta_late_q) * 9'(shift_step_q - 3'd1);
    end else if (shift_step_q != 3'd1 && sweep_q == SwEarlyA && delta_early_ok_q) begin
      start = 9'(delta_early_q) * 9'(shift_step_q - 3'd1);
    end
    part_start = (start > 9'd63) ? 6'd63 : start[5:0];
  end

  always_comb begin
    logic signed [8:0] index, start;
    index = $signed({2'd0, apply_q});
    start = $signed({3'd0, part_start});
    for (int lane = 0; lane < Lanes; lane++) begin
      probe_deskew[lane] = deskew_q[lane];
      unique case (sweep_q)
        SwCoarse:   probe_deskew[lane] = DeskewMid;
        SwExtLate:  probe_deskew[lane] = extend_q[lane] ? sat_code(9'sd31 - index) : DeskewMid;
        SwExtEarly: probe_deskew[lane] = extend_q[lane] ? sat_code(9'sd33 + index) : DeskewMid;
        SwMain:     probe_deskew[lane] = apply_q[5:0];
        SwLateA:    probe_deskew[lane] = sat_code($signed({3'd0, best_lo_q[lane]}) - start - index);
        SwLateB:    probe_deskew[lane] = sat_code(9'sd63 - index);
        SwEarlyA:   probe_deskew[lane] = sat_code($signed({3'd0, best_hi_q[lane]}) + start + index);
        SwEarlyB:   probe_deskew[lane] = sat_code(index);
        // the hidden edge found at the shifted strobe, then its visible edge there
        SwLateConfirm:  probe_deskew[lane] = (index < $signed(9'(ConfirmLen)))
            ? sat_code(9'sd63 - $signed({3'd0, found_q[lane]}) - (index & 9'sd3))
            : sat_code($signed({3'd0, best_lo_q[lane]}) - $signed({3'd0, shift_q[lane]}) + 9'sd1 + (index & 9'sd3));
        SwEarlyConfirm: probe_deskew[lane] = (index < $signed(9'(ConfirmLen)))
            ? sat_code($signed({3'd0, found_q[lane]}) + (index & 9'sd3))
            : sat_code($signed({3'd0, best_hi_q[lane]}) + $signed({3'd0, shift_q[lane]}) - 9'sd1 - (index & 9'sd3));
        SwConfirmHi:    probe_deskew[lane] = sat_code($signed({3'd0, best_hi_q[lane]}) - (index & 9'sd3));
        SwConfirmLo:    probe_deskew[lane] = sat_code($signed({3'd0, best_lo_q[lane]}) + (index & 9'sd3));
        default:    probe_deskew[lane] = deskew_q[lane];
      endcase
    end
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic step_over;

  always_comb begin
    unique case (step_q)
      StepGate:   step_over = step_cycles_q >= 11'(GateBudget);
      StepCoarse: step_over = step_cycles_q >= 11'(CoarseBudget);
      StepDeskew: step_over = step_cycles_q >= 11'(DeskewBudget);
      default:    step_over = 1'b0;
    endcase
  end

  always_comb begin
    logic       pass, p, busy_track, found_any, shift_seen;
    logic [15:0] mask;
    logic [5:0] k;
    logic [5:0] code;
    logic [5:0] shift_min;

    state_d         = state_q;
    sweep_d         = sweep_q;
    step_d          = step_q;
    error_d         = error_q;
    sweep_len_d     = sweep_len_q;
    issue_d         = issue_q;
    apply_d         = apply_q;
    result_d        = result_q;
    timer_d         = timer_q;
    stop_d          = stop_q;
    count_d         = count_q;
    step_cycles_d   = (step_cycles_q == 11'h7FF) ? step_cycles_q : step_cycles_q + 11'd1;
    clocks_d        = clocks_q;
    gate_slot_d     = gate_slot_q;
    verify_d        = verify_q;
    done_d          = done_q;
    fail_d          = fail_q;
    split_d         = split_q;
    wide_d          = wide_q;
    starve_d        = starve_q;
    target_starve_d = target_starve_q;
    probe_starve_d  = probe_starve_q;
    dcd_d           = dcd_q;
    target_dcd_d    = target_dcd_q;
    deskew_d        = deskew_q;
    even_mask_d     = even_mask_q;
    odd_mask_d      = odd_mask_q;
    late_track_d    = late_track_q;
    early_track_d   = early_track_q;
    late_in_d       = late_in_q;
    late_out_d      = late_out_q;
    early_in_d      = early_in_q;
    early_out_d     = early_out_q;
    extend_d        = extend_q;
    run_on_d        = run_on_q;
    run_lo_d        = run_lo_q;
    best_lo_d       = best_lo_q;
    best_hi_d       = best_hi_q;
    best_len_d      = best_len_q;
    runs_d          = runs_q;
    part_track_d    = part_track_q;
    part_error_d    = part_error_q;
    part_cut_d      = part_cut_q;
    unresolved_d    = unresolved_q;
    shift_step_d    = shift_step_q;
    delta_late_d    = delta_late_q;
    delta_early_d   = delta_early_q;
    delta_late_ok_d = delta_late_ok_q;
    delta_early_ok_d = delta_early_ok_q;
    shift_d         = shift_q;
    found_d         = found_q;
    cut_hi_d        = cut_hi_q;
    cut_lo_d        = cut_lo_q;
    confirm_d       = confirm_q;
    vconfirm_d      = vconfirm_q;
    cmd_o           = 1'b0;
    found_any       = 1'b0;
    shift_seen      = 1'b0;
    shift_min       = 6'd63;

    if (state_q != StIdle && state_q != StDone && state_q != StFail) begin
      clocks_d = (clocks_q == 12'hFFF) ? clocks_q : clocks_q + 12'd1;
    end

    unique case (state_q)

      // ------------------------------------------------------------------
      // Start
      // ------------------------------------------------------------------

      StIdle, StDone, StFail: begin
        if (start_i) begin
          state_d       = StGateIssue;
          step_d        = StepGate;
          step_cycles_d = '0;
          error_d       = ErrNone;
          done_d        = 1'b0;
          fail_d        = 1'b0;
          split_d       = 1'b0;
          clocks_d      = '0;
          gate_slot_d   = 5'd1;
          starve_d      = StarveMid;
          dcd_d         = DcdMid;
          deskew_d      = {Lanes{DeskewMid}};
        end
      end

      // ------------------------------------------------------------------
      // Gate: first rck with the gate open wide
      // ------------------------------------------------------------------

      StGateIssue: begin
        cmd_o        = 1'b1;
        wide_d       = 1'b1;
        count_d      = '0;
        state_d      = StGateWait;
      end

      StGateWait: begin
        count_d = count_q + 6'd1;
        if (seen_i) begin
          // The first rck is seen two slots after its own slot, and the gate enable is registered
          // once more, so the gate opens one slot ahead of that rck's slot.
          if (count_q < 6'(GateLead + 1) || count_q > 6'(GateLead + 24)) begin
            error_d = ErrGateSlot;
            state_d = StFail;
          end else begin
            gate_slot_d = 5'(count_q - 6'(GateLead));
            count_d     = '0;
            state_d     = StGateDrain;
          end
        end else if (count_q == 6'(GateWait)) begin
          error_d = ErrGateNoStrobe;
          state_d = StFail;
        end
      end

      // hold the gate open over the rest of the burst, then idle
      StGateDrain: begin
        count_d = count_q + 6'd1;
        if (count_q == 6'd8) begin
          wide_d  = 1'b0;
          count_d = '0;
          state_d = StGateRest;
        end
      end

      StGateRest: begin
        count_d = count_q + 6'd1;
        if (count_q == 6'd16) begin
          verify_d = '0;
          state_d  = StVerifyIssue;
        end
      end

      StVerifyIssue: begin
        cmd_o   = 1'b1;
        count_d = '0;
        state_d = StVerifyWait;
      end

      StVerifyWait: begin
        count_d = count_q + 6'd1;
        if (result_valid_i) begin
          if (!result_complete_i) begin
            error_d = ErrGateVerify;
            state_d = StFail;
          end else if (verify_q == 2'(VerifyCount - 1)) begin
            step_d        = StepCoarse;
            step_cycles_d = '0;
            sweep_d       = SwCoarse;
            sweep_len_d   = 7'd16;
            issue_d       = '0;
            apply_d       = '0;
            result_d      = '0;
            timer_d       = '0;
            stop_d        = 1'b0;
            state_d       = StSweep;
          end else begin
            verify_d = verify_q + 2'd1;
            state_d  = StVerifyIssue;
          end
        end else if (count_q == 6'd63) begin
          error_d = ErrGateVerify;
          state_d = StFail;
        end
      end

      // ------------------------------------------------------------------
      // Pipelined sweep: one burst every BurstPeriod word clocks
      // ------------------------------------------------------------------

      StSweep: begin
        if (!stop_q && issue_q < sweep_len_q && timer_q == '0) begin
          cmd_o   = 1'b1;
          issue_d = issue_q + 7'd1;
          timer_d = 3'(BurstPeriod - 1);
        end else if (timer_q != '0) begin
          timer_d = timer_q - 3'd1;
        end

        // codes change as the gate opens for the probe
        if (apply_i) begin
          apply_d  = apply_q + 7'd1;
          deskew_d = probe_deskew;
          unique case (sweep_q)
            SwCoarse:                     begin starve_d = apply_q[3:0];   dcd_d = DcdMid;       end
            SwExtLate:                    begin starve_d = 4'd15;          dcd_d = DcdMid;       end
            SwExtEarly:                   begin starve_d = 4'd0;           dcd_d = DcdMid;       end
            SwMain, SwConfirmHi, SwConfirmLo: begin starve_d = target_starve_q; dcd_d = target_dcd_q; end
            default:                      begin starve_d = probe_starve_q; dcd_d = target_dcd_q; end
          endcase
        end

        if (result_valid_i) begin
          result_d = result_q + 7'd1;
          k        = 6'(result_q) + 6'd1;
          for (int lane = 0; lane < Lanes; lane++) begin
            pass = even_pass_i[lane] && odd_pass_i[lane];
            unique case (sweep_q)
              SwCoarse: begin
                mask = even_mask_q[lane];
                mask[result_q[3:0]] = even_pass_i[lane];
                even_mask_d[lane] = mask;
                mask = odd_mask_q[lane];
                mask[result_q[3:0]] = odd_pass_i[lane];
                odd_mask_d[lane] = mask;
              end
              SwExtLate, SwExtEarly: begin
                for (int parity = 0; parity < 2; parity++) begin
                  p = (parity != 0) ? odd_pass_i[lane] : even_pass_i[lane];
                  if (sweep_q == SwExtLate) begin
                    if (late_track_q[2*lane+parity] == TrkWait && p) begin
                      late_track_d[2*lane+parity] = TrkPass;
                      late_in_d[2*lane+parity]    = k;
                    end else if (late_track_q[2*lane+parity] == TrkPass && !p) begin
                      late_track_d[2*lane+parity] = TrkDone;
                      late_out_d[2*lane+parity]   = k;
                    end
                  end else begin
                    if (early_track_q[2*lane+parity] == TrkWait && p) begin
                      early_track_d[2*lane+parity] = TrkPass;
                      early_in_d[2*lane+parity]    = k;
                    end else if (early_track_q[2*lane+parity] == TrkPass && !p) begin
                      early_track_d[2*lane+parity] = TrkDone;
                      early_out_d[2*lane+parity]   = k;
                    end
                  end
                end
              end
              SwMain: begin
                code = result_q[5:0];
                if (pass) begin
                  run_on_d[lane] = 1'b1;
                  if (!run_on_q[lane]) run_lo_d[lane] = code;
                  if (7'(code) - 7'(run_on_q[lane] ? run_lo_q[lane] : code) + 7'd1 == 7'(RunMin) &&
                      runs_q[lane] != 2'd3) begin
                    runs_d[lane] = runs_q[lane] + 2'd1;
                  end
                  if (7'(code) - 7'(run_on_q[lane] ? run_lo_q[lane] : code) + 7'd1 > best_len_q[lane]) begin
                    best_len_d[lane] = 7'(code) - 7'(run_on_q[lane] ? run_lo_q[lane] : code) + 7'd1;
                    best_lo_d[lane]  = run_on_q[lane] ? run_lo_q[lane] : code;
                    best_hi_d[lane]  = code;
                  end
                end else begin
                  run_on_d[lane] = 1'b0;
                end
              end
              SwLateA, SwEarlyA: begin
                // visible edge at the shifted strobe: first failing step
                if (part_track_q[lane] == TrkPass) begin
                  if (!pass) begin
                    part_track_d[lane] = TrkDone;
                    shift_d[lane]      = sat_add(result_q[5:0], part_start);
                    if (result_q == '0) part_error_d[lane] = 1'b1;
                  end else if ((sweep_q == SwLateA && 7'(best_lo_q[lane]) <= result_q + 7'(part_start)) ||
                               (sweep_q == SwEarlyA &&
                                7'(best_hi_q[lane]) + result_q + 7'(part_start) >= 7'd63)) begin
                    part_track_d[lane] = TrkDone;
                    part_error_d[lane] = 1'b1;
                  end
                end
              end
              SwLateB, SwEarlyB: begin
                // hidden edge at the shifted strobe: first passing step
                if (part_track_q[lane] == TrkWait && pass) begin
                  part_track_d[lane] = TrkDone;
                  found_d[lane]      = result_q[5:0];
                  if (result_q == '0) part_cut_d[lane] = 1'b1;
                end
              end
              SwLateConfirm, SwEarlyConfirm, SwConfirmHi, SwConfirmLo: begin
                if (!pass && result_q >= 7'(ConfirmLen)) vconfirm_d[lane] = vconfirm_d[lane] & ~(4'd1 << result_q[1:0]);
                else if (!pass)                           confirm_d[lane] = confirm_d[lane] & ~(4'd1 << result_q[1:0]);
              end
              default: ;
            endcase
          end
        end

        // an adaptive sweep stops once every tracked edge is found
        busy_track = 1'b0;
        for (int lane = 0; lane < Lanes; lane++) begin
          for (int parity = 0; parity < 2; parity++) begin
            if (sweep_q == SwExtLate && (late_track_d[2*lane+parity] == TrkWait ||
                                         late_track_d[2*lane+parity] == TrkPass)) busy_track = 1'b1;
            if (sweep_q == SwExtEarly && (early_track_d[2*lane+parity] == TrkWait ||
                                          early_track_d[2*lane+parity] == TrkPass)) busy_track = 1'b1;
          end
          if ((sweep_q == SwLateA || sweep_q == SwLateB || sweep_q == SwEarlyA || sweep_q == SwEarlyB) &&
              (part_track_d[lane] == TrkWait || part_track_d[lane] == TrkPass)) busy_track = 1'b1;
        end
        if (!busy_track && (sweep_q == SwExtLate || sweep_q == SwExtEarly || sweep_q == SwLateA ||
                            sweep_q == SwLateB || sweep_q == SwEarlyA || sweep_q == SwEarlyB)) begin
          stop_d = 1'b1;
        end

        if (result_d == issue_d && apply_d == issue_d && (stop_d || issue_d == sweep_len_q) && !cmd_o) begin
          unique case (sweep_q)
            SwCoarse:   state_d = StCoarseScan;
            SwExtLate:  state_d = StLateScan;
            SwExtEarly: state_d = StEarlyScan;
            SwMain:     state_d = StDeskewScan;
            SwLateB, SwEarlyB, SwConfirmHi: begin
              // a hidden edge found at the shifted strobe is confirmed; with none, there is nothing to confirm
              found_any = 1'b0;
              for (int lane = 0; lane < Lanes; lane++) begin
                if (part_track_d[lane] == TrkDone && !part_cut_d[lane] && !part_error_d[lane]) found_any = 1'b1;
              end
              if (sweep_q == SwLateB && !found_any)       state_d = StPartialLateScan;
              else if (sweep_q == SwEarlyB && !found_any) state_d = StPartialEarlyScan;
              if (sweep_q == SwLateB)       sweep_d = SwLateConfirm;
              else if (sweep_q == SwEarlyB) sweep_d = SwEarlyConfirm;
              else                          sweep_d = SwConfirmLo;
              for (int lane = 0; lane < Lanes; lane++) begin
                if (sweep_q == SwConfirmHi && !cut_hi_q[lane]) begin
                  best_hi_d[lane] = best_hi_q[lane] - confirm_shrink(confirm_d[lane]);
                end
              end
              sweep_len_d = (sweep_q == SwConfirmHi) ? 7'(ConfirmLen) : 7'(2 * ConfirmLen);
              confirm_d   = '1;
              vconfirm_d  = '1;
              issue_d     = '0;
              apply_d     = '0;
              result_d    = '0;
              stop_d      = 1'b0;
            end
            SwLateConfirm, SwEarlyConfirm: begin
              // Both edges at the shifted strobe move in past a failed probe; the strobe shift is
              // again the smallest over the lanes of the sweep.
              shift_min = 6'd63;
              for (int lane = 0; lane < Lanes; lane++) begin
                if ((sweep_q == SwLateConfirm && cut_hi_q[lane]) ||
                    (sweep_q == SwEarlyConfirm && cut_lo_q[lane])) begin
                  found_d[lane] = sat_add(found_q[lane], confirm_shrink(confirm_d[lane]));
                  if (part_track_q[lane] == TrkDone && !part_error_q[lane] && !part_cut_q[lane] &&
                      shift_less(shift_q[lane], confirm_shrink(vconfirm_d[lane])) < shift_min) begin
                    shift_min = shift_less(shift_q[lane], confirm_shrink(vconfirm_d[lane]));
                  end
                end
              end
              shift_seen = 1'b0;
              for (int lane = 0; lane < Lanes; lane++) begin
                if (((sweep_q == SwLateConfirm && cut_hi_q[lane]) ||
                     (sweep_q == SwEarlyConfirm && cut_lo_q[lane])) &&
                    part_track_q[lane] == TrkDone && !part_error_q[lane] && !part_cut_q[lane]) begin
                  shift_d[lane] = shift_min;
                  shift_seen    = 1'b1;
                end
              end
              // The final starve move adds this side's delta, so the delta follows the confirmed
              // shift. The first count can run long by chance passes past a ragged edge.
              if (shift_seen && shift_step_q == 3'd1) begin
                if (sweep_q == SwLateConfirm) delta_late_d  = shift_min - 6'd1;
                else                          delta_early_d = shift_min - 6'd1;
              end
              if (sweep_q == SwLateConfirm) state_d = StPartialLateScan;
              else                          state_d = StPartialEarlyScan;
            end
            SwConfirmLo: begin
              for (int lane = 0; lane < Lanes; lane++) begin
                if (!cut_lo_q[lane]) best_lo_d[lane] = sat_add(best_lo_q[lane], confirm_shrink(confirm_d[lane]));
              end
              sweep_d     = SwLateA;
              sweep_len_d = 7'(PartialLength);
              issue_d     = '0;
              apply_d     = '0;
              result_d    = '0;
              stop_d      = 1'b0;
              if (cut_hi_q != '0 && target_starve_q != 4'd0) state_d = StSweep;
              else                                          state_d = StPartialLateScan;
            end
            SwLateA, SwEarlyA: begin
              // Strobe shift of one starve code in deskew codes, the smallest any lane saw, because
              // chance passes past a ragged edge can only lengthen a lane's count.
              for (int lane = 0; lane < Lanes; lane++) begin
                if (part_track_d[lane] == TrkDone && !part_error_d[lane] && shift_step_q == 3'd1) begin
                  if (sweep_q == SwLateA && (!delta_late_ok_d || shift_d[lane] - 6'd1 < delta_late_d)) begin
                    delta_late_d    = shift_d[lane] - 6'd1;
                    delta_late_ok_d = 1'b1;
                  end
                  if (sweep_q == SwEarlyA && (!delta_early_ok_d || shift_d[lane] - 6'd1 < delta_early_d)) begin
                    delta_early_d    = shift_d[lane] - 6'd1;
                    delta_early_ok_d = 1'b1;
                  end
                end
              end
              // Every lane of the sweep sees the same strobe shift, so each takes the smallest.
              shift_min = 6'd63;
              for (int lane = 0; lane < Lanes; lane++) begin
                if (part_track_d[lane] == TrkDone && !part_error_d[lane] && shift_d[lane] < shift_min) begin
                  shift_min = shift_d[lane];
                end
              end
              for (int lane = 0; lane < Lanes; lane++) begin
                if (part_track_d[lane] == TrkDone && !part_error_d[lane]) shift_d[lane] = shift_min;
                if (part_track_d[lane] == TrkPass) part_error_d[lane] = 1'b1;
                if (part_track_d[lane] != TrkIdle) part_track_d[lane] = TrkWait;
              end
              if (sweep_q == SwLateA) sweep_d = SwLateB;
              else                    sweep_d = SwEarlyB;
              issue_d  = '0;
              apply_d  = '0;
              result_d = '0;
              stop_d   = 1'b0;
            end
            default:    state_d = StFail;
          endcase
        end
      end

      // ------------------------------------------------------------------
      // Coarse centring
      // ------------------------------------------------------------------

      StCoarseScan: begin
        extend_d = '0;
        for (int lane = 0; lane < Lanes; lane++) begin
          if (mask_runs(even_mask_q[lane]) > 2'd1 || mask_runs(odd_mask_q[lane]) > 2'd1) split_d = 1'b1;
          for (int parity = 0; parity < 2; parity++) begin
            late_in_d[2*lane+parity]  = '0;
            late_out_d[2*lane+parity] = '0;
            mask = (parity != 0) ? odd_mask_q[lane] : even_mask_q[lane];
            if (mask[15]) begin
              late_track_d[2*lane+parity] = TrkPass;
            end else if (even_mask_q[lane] == '0 && odd_mask_q[lane] == '0) begin
              late_track_d[2*lane+parity] = TrkWait;
            end else begin
              late_track_d[2*lane+parity] = TrkIdle;
            end
            if (late_track_d[2*lane+parity] != TrkIdle) extend_d[lane] = 1'b1;
          end
        end
        sweep_d     = SwExtLate;
        sweep_len_d = 7'd32;
        issue_d     = '0;
        apply_d     = '0;
        result_d    = '0;
        timer_d     = '0;
        stop_d      = 1'b0;
        if (extend_d != '0) state_d = StSweep;
        else                state_d = StLateScan;
      end

      StLateScan: begin
        extend_d = '0;
        for (int lane = 0; lane < Lanes; lane++) begin
          for (int parity = 0; parity < 2; parity++) begin
            early_in_d[2*lane+parity]  = '0;
            early_out_d[2*lane+parity] = '0;
            if (late_track_q[2*lane+parity] == TrkPass) begin
              error_d = ErrCoarseEdge;
              state_d = StFail;
            end
            mask = (parity != 0) ? odd_mask_q[lane] : even_mask_q[lane];
            if (mask[0]) begin
              early_track_d[2*lane+parity] = TrkPass;
            end else if (late_track_q[2*lane+parity] == TrkWait) begin
              early_track_d[2*lane+parity] = TrkWait;
            end else begin
              early_track_d[2*lane+parity] = TrkIdle;
            end
            if (early_track_d[2*lane+parity] != TrkIdle) extend_d[lane] = 1'b1;
          end
        end
        sweep_d     = SwExtEarly;
        sweep_len_d = 7'd31;
        issue_d     = '0;
        apply_d     = '0;
        result_d    = '0;
        timer_d     = '0;
        stop_d      = 1'b0;
        if (error_d == ErrNone && extend_d != '0) state_d = StSweep;
        else if (error_d == ErrNone)              state_d = StCoarseSet;
      end

      StEarlyScan: begin
        state_d = StCoarseSet;
        for (int lane = 0; lane < Lanes; lane++) begin
          for (int parity = 0; parity < 2; parity++) begin
            if (early_track_q[2*lane+parity] == TrkWait || early_track_q[2*lane+parity] == TrkPass) begin
              error_d = ErrCoarseEdge;
              state_d = StFail;
            end
          end
        end
      end

      StCoarseSet: begin
        target_starve_d = (starve_calc < 0) ? 4'd0 : (starve_calc > 15) ? 4'd15 : starve_calc[3:0];
        target_dcd_d    = (dcd_calc < 0) ? 3'd0 : (dcd_calc > 7) ? 3'd7 : dcd_calc[2:0];
        run_on_d        = '0;
        runs_d          = '0;
        best_len_d      = '0;
        best_lo_d       = '0;
        best_hi_d       = '0;
        step_d          = StepDeskew;
        step_cycles_d   = '0;
        sweep_d         = SwMain;
        sweep_len_d     = 7'd64;
        issue_d         = '0;
        apply_d         = '0;
        result_d        = '0;
        timer_d         = '0;
        stop_d          = 1'b0;
        state_d         = StSweep;
      end

      // ------------------------------------------------------------------
      // Deskew
      // ------------------------------------------------------------------

      StDeskewScan: begin
        part_error_d = '0;
        part_cut_d   = '0;
        for (int lane = 0; lane < Lanes; lane++) begin
          cut_lo_d[lane] = best_len_q[lane] != '0 && best_lo_q[lane] == 6'd0;
          cut_hi_d[lane] = best_len_q[lane] != '0 && best_hi_q[lane] == 6'd63;
          part_track_d[lane] = cut_hi_d[lane] ? TrkPass : TrkIdle;
          if (runs_q[lane] > 2'd1) split_d = 1'b1;
        end
        for (int lane = Lanes - 1; lane >= 0; lane--) begin
          if (cut_lo_d[lane] && cut_hi_d[lane]) error_d = ErrDeskewWide;
        end
        for (int lane = Lanes - 1; lane >= 0; lane--) begin
          if (best_len_q[lane] == '0) error_d = ErrDeskewNone;
        end
        shift_step_d     = 3'd1;
        probe_starve_d   = target_starve_q - 4'd1;
        unresolved_d     = '0;
        delta_late_ok_d  = 1'b0;
        delta_early_ok_d = 1'b0;
        if (target_starve_q == 4'd0) unresolved_d = cut_hi_d;
        sweep_d     = SwConfirmHi;
        sweep_len_d = 7'(ConfirmLen);
        confirm_d   = '1;
        issue_d     = '0;
        apply_d     = '0;
        result_d    = '0;
        timer_d     = '0;
        stop_d      = 1'b0;
        if (error_d != ErrNone) state_d = StFail;
        else                    state_d = StSweep;
      end

      // A window still cut at the strobe one starve code away is left to the width of a whole
      // window. Only when no window of the byte is whole, as at fast where a window spans most of
      // the deskew range, is the side swept once more StarveShift codes away.
      StPartialLateScan, StPartialEarlyScan: begin
        logic [Lanes-1:0] cut_side, open_side;
        logic             late_side, whole_any;
        late_side = (state_q == StPartialLateScan);
        cut_side  = late_side ? cut_hi_q : cut_lo_q;
        open_side = '0;
        for (int lane = 0; lane < Lanes; lane++) begin
          if (cut_side[lane] && (part_error_q[lane] || part_track_q[lane] != TrkDone || part_cut_q[lane])) begin
            open_side[lane] = 1'b1;
          end
        end
        whole_any = ((~cut_hi_q & ~cut_lo_q) != '0) || ((cut_side & ~open_side) != '0) ||
                    (!late_side && (cut_hi_q & ~unresolved_q) != '0);
        issue_d  = '0;
        apply_d  = '0;
        result_d = '0;
        timer_d  = '0;
        stop_d   = 1'b0;
        if (open_side != '0 && !whole_any && shift_step_q != 3'(StarveShift) &&
            ((late_side && target_starve_q >= 4'(StarveShift)) ||
             (!late_side && 5'(target_starve_q) + 5'(StarveShift) <= 5'd15))) begin
          shift_step_d   = 3'(StarveShift);
          probe_starve_d = late_side ? target_starve_q - 4'(shift_step_d) : target_starve_q + 4'(shift_step_d);
          part_cut_d     = '0;
          part_error_d   = '0;
          for (int lane = 0; lane < Lanes; lane++) part_track_d[lane] = open_side[lane] ? TrkPass : TrkIdle;
          if (late_side) sweep_d = SwLateA;
          else           sweep_d = SwEarlyA;
          sweep_len_d = 7'(PartialLength);
          state_d     = StSweep;
        end else if (late_side) begin
          unresolved_d   = unresolved_q | open_side;
          shift_step_d   = 3'd1;
          probe_starve_d = target_starve_q + 4'd1;
          part_cut_d     = '0;
          part_error_d   = '0;
          for (int lane = 0; lane < Lanes; lane++) part_track_d[lane] = cut_lo_q[lane] ? TrkPass : TrkIdle;
          sweep_d     = SwEarlyA;
          sweep_len_d = 7'(PartialLength);
          if (cut_lo_q != '0 && target_starve_q == 4'd15) begin
            unresolved_d = unresolved_q | open_side | cut_lo_q;
            state_d      = StPartialEarlyScan;
          end else if (cut_lo_q != '0) begin
            state_d = StSweep;
          end else begin
            state_d = StPartialEarlyScan;
          end
        end else begin
          unresolved_d = unresolved_q | open_side;
          state_d      = StFinal;
        end
      end

      // A byte whose centres do not fit the deskew range at the trained starve code, or sit four
      // codes further from mid than they would one starve code over, moves that code by the
      // strobe shift its partial sweep measured there.
      StFinal: begin
        logic signed [8:0] moved;
        logic              fits, fits_late, fits_early, use_late, use_early;
        logic [6:0]        spread, spread_late, spread_early;
        fits         = 1'b1;
        spread       = '0;
        fits_late    = delta_late_ok_q && target_starve_q != 4'd0;
        fits_early   = delta_early_ok_q && target_starve_q != 4'd15;
        spread_late  = '0;
        spread_early = '0;
        for (int lane = 0; lane < Lanes; lane++) begin
          if (final_code[lane] < 0 || final_code[lane] > 63) fits = 1'b0;
          if (off_centre(final_code[lane]) > spread) spread = off_centre(final_code[lane]);
          moved = final_code[lane] - $signed({3'd0, delta_late_q});
          if (moved < 0 || moved > 63) fits_late = 1'b0;
          if (off_centre(moved) > spread_late) spread_late = off_centre(moved);
          moved = final_code[lane] + $signed({3'd0, delta_early_q});
          if (moved < 0 || moved > 63) fits_early = 1'b0;
          if (off_centre(moved) > spread_early) spread_early = off_centre(moved);
        end
        starve_d = target_starve_q;
        dcd_d    = target_dcd_q;
        for (int lane = 0; lane < Lanes; lane++) deskew_d[lane] = final_code[lane][5:0];
        use_late  = fits_late && (!fits || spread_late + 7'd4 <= spread) &&
                    (!fits_early || spread_late <= spread_early);
        use_early = !use_late && fits_early && (!fits || spread_early + 7'd4 <= spread);
        state_d = StDone;
        if (!width_found) begin
          error_d = ErrDeskewShift;
          state_d = StFail;
        end else if (use_late) begin
          starve_d = target_starve_q - 4'd1;
          for (int lane = 0; lane < Lanes; lane++) begin
            deskew_d[lane] = 6'(final_code[lane] - $signed({3'd0, delta_late_q}));
          end
        end else if (use_early) begin
          starve_d = target_starve_q + 4'd1;
          for (int lane = 0; lane < Lanes; lane++) begin
            deskew_d[lane] = 6'(final_code[lane] + $signed({3'd0, delta_early_q}));
          end
        end else if (!fits) begin
          error_d = ErrDeskewRange;
          state_d = StFail;
        end
        if (state_d == StDone) done_d = 1'b1;
      end

      default: state_d = StFail;
    endcase

    // time-out of the step in progress
    if (step_over && state_d != StDone && state_d != StFail && state_q != StIdle &&
        state_q != StDone && state_q != StFail) begin
      unique case (step_q)
        StepGate:   error_d = ErrGateTimeout;
        StepCoarse: error_d = ErrCoarseTimeout;
        default:    error_d = ErrDeskewTimeout;
      endcase
      state_d = StFail;
    end

    // failure leaves the byte at mid codes with the gate closed
    if (state_d == StFail && state_q != StFail) begin
      done_d   = 1'b1;
      fail_d   = 1'b1;
      wide_d   = 1'b0;
      starve_d = StarveMid;
      dcd_d    = DcdMid;
      deskew_d = {Lanes{DeskewMid}};
    end
  end

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StIdle;
      sweep_q         <= SwCoarse;
      step_q          <= StepIdle;
      error_q         <= ErrNone;
      sweep_len_q     <= '0;
      issue_q         <= '0;
      apply_q         <= '0;
      result_q        <= '0;
      timer_q         <= '0;
      stop_q          <= 1'b0;
      count_q         <= '0;
      step_cycles_q   <= '0;
      clocks_q        <= '0;
      gate_slot_q     <= 5'd1;
      verify_q        <= '0;
      done_q          <= 1'b0;
      fail_q          <= 1'b0;
      split_q         <= 1'b0;
      wide_q          <= 1'b0;
      starve_q        <= StarveMid;
      target_starve_q <= StarveMid;
      probe_starve_q  <= StarveMid;
      dcd_q           <= DcdMid;
      target_dcd_q    <= DcdMid;
      deskew_q        <= {Lanes{DeskewMid}};
      even_mask_q     <= '0;
      odd_mask_q      <= '0;
      late_track_q    <= '0;
      early_track_q   <= '0;
      late_in_q       <= '0;
      late_out_q      <= '0;
      early_in_q      <= '0;
      early_out_q     <= '0;
      extend_q        <= '0;
      run_on_q        <= '0;
      run_lo_q        <= '0;
      best_lo_q       <= '0;
      best_hi_q       <= '0;
      best_len_q      <= '0;
      runs_q          <= '0;
      part_track_q    <= '0;
      part_error_q    <= '0;
      part_cut_q      <= '0;
      unresolved_q    <= '0;
      shift_step_q    <= 3'd1;
      delta_late_q    <= '0;
      delta_early_q   <= '0;
      delta_late_ok_q <= 1'b0;
      delta_early_ok_q <= 1'b0;
      shift_q         <= '0;
      found_q         <= '0;
      cut_hi_q        <= '0;
      cut_lo_q        <= '0;
      confirm_q       <= '0;
      vconfirm_q      <= '0;
    end else begin
      state_q         <= state_d;
      sweep_q         <= sweep_d;
      step_q          <= step_d;
      error_q         <= error_d;
      sweep_len_q     <= sweep_len_d;
      issue_q         <= issue_d;
      apply_q         <= apply_d;
      result_q        <= result_d;
      timer_q         <= timer_d;
      stop_q          <= stop_d;
      count_q         <= count_d;
      step_cycles_q   <= step_cycles_d;
      clocks_q        <= clocks_d;
      gate_slot_q     <= gate_slot_d;
      verify_q        <= verify_d;
      done_q          <= done_d;
      fail_q          <= fail_d;
      split_q         <= split_d;
      wide_q          <= wide_d;
      starve_q        <= starve_d;
      target_starve_q <= target_starve_d;
      probe_starve_q  <= probe_starve_d;
      dcd_q           <= dcd_d;
      target_dcd_q    <= target_dcd_d;
      deskew_q        <= deskew_d;
      even_mask_q     <= even_mask_d;
      odd_mask_q      <= odd_mask_d;
      late_track_q    <= late_track_d;
      early_track_q   <= early_track_d;
      late_in_q       <= late_in_d;
      late_out_q      <= late_out_d;
      early_in_q      <= early_in_d;
      early_out_q     <= early_out_d;
      extend_q        <= extend_d;
      run_on_q        <= run_on_d;
      run_lo_q        <= run_lo_d;
      best_lo_q       <= best_lo_d;
      best_hi_q       <= best_hi_d;
      best_len_q      <= best_len_d;
      runs_q          <= runs_d;
      part_track_q    <= part_track_d;
      part_error_q    <= part_error_d;
      part_cut_q      <= part_cut_d;
      unresolved_q    <= unresolved_d;
      shift_step_q    <= shift_step_d;
      delta_late_q    <= delta_late_d;
      delta_early_q   <= delta_early_d;
      delta_late_ok_q <= delta_late_ok_d;
      delta_early_ok_q <= delta_early_ok_d;
      shift_q         <= shift_d;
      found_q         <= found_d;
      cut_hi_q        <= cut_hi_d;
      cut_lo_q        <= cut_lo_d;
      confirm_q       <= confirm_d;
      vconfirm_q      <= vconfirm_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign wide_o        = wide_q;
  assign gate_slot_o   = gate_slot_q;
  assign starve_o      = starve_q;
  assign dcd_o         = dcd_q;
  assign deskew_o      = deskew_q;
  assign busy_o        = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
  assign done_o        = done_q;
  assign fail_o        = fail_q;
  assign step_o        = step_q;
  assign error_o       = error_q;
  assign split_o       = split_q;
  assign word_clocks_o = clocks_q;

endmodule
