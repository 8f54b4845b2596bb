// ------------------------------------------------------------------------
// rd_train_deskew.sv: per-bit deskew step of read training
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_train_deskew
  import rd_pkg::*;
#(
  parameter int unsigned StarveShift   = 4,    // most starve codes of the partial sweep further out
  parameter int unsigned PartialLength = 48
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,
  input  logic [3:0]           target_starve_i,
  input  logic [1:0]           target_step_i,

  // burst pacing
  output logic                 sweep_start_o,
  output logic [6:0]           sweep_length_o,
  output logic                 sweep_run_o,
  output logic                 sweep_stop_o,
  input  logic [6:0]           apply_index_i,
  input  logic [6:0]           result_index_i,
  input  logic                 drained_i,
  input  logic                 finished_i,

  // results
  input  logic                 result_valid_i,
  input  logic [Bits-1:0]      even_pass_i,
  input  logic [Bits-1:0]      odd_pass_i,

  // probe codes
  output logic [3:0]           probe_starve_o,
  output logic [Bits*6-1:0]    probe_deskew_o,
  output logic [1:0]           probe_step_o,

  // windows for the final choice
  output logic [Bits*6-1:0]    best_lo_o,
  output logic [Bits*6-1:0]    best_hi_o,
  output logic [Bits*6-1:0]    found_o,
  output logic [Bits*6-1:0]    shift_o,
  output logic [Bits-1:0]      cut_lo_o,
  output logic [Bits-1:0]      cut_hi_o,
  output logic [Bits-1:0]      unresolved_o,
  output logic [5:0]           delta_late_o,
  output logic [5:0]           delta_early_o,
  output logic                 delta_late_ok_o,
  output logic                 delta_early_ok_o,

  // result
  output logic                 split_o,
  output logic                 done_o,
  output logic                 fail_o,
  output train_error_e         error_o
);

  localparam int unsigned RunMin     = 4;     // deskew codes before a pass region counts as a run
  localparam int unsigned ConfirmLen = 20;    // four edge codes, each probed five times

  typedef enum logic [3:0] {
    DsIdle, DsSweep, DsEnd, DsScan, DsLateScan, DsEarlyScan, DsMin, DsShiftSet, DsDone
  } deskew_state_e;

  typedef enum logic [3:0] {
    SwMain, SwLateA, SwLateB, SwLateConfirm, SwEarlyA, SwEarlyB, SwEarlyConfirm, SwConfirmHi,
    SwConfirmLo
  } deskew_sweep_e;

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  deskew_state_e  state_q, state_d;
  deskew_sweep_e  sweep_q, sweep_d;
  train_error_e   error_q, error_d;
  logic           fail_q, fail_d, split_q, split_d;
  logic           start_q, start_d;
  logic [6:0]     length_q, length_d;
  logic [2:0]     shift_step_q, shift_step_d;
  logic [3:0]     probe_starve_q, probe_starve_d;
  logic [5:0]     part_start_q, part_start_d;
  logic [5:0]     delta_late_q, delta_late_d, delta_early_q, delta_early_d;
  logic           delta_late_ok_q, delta_late_ok_d, delta_early_ok_q, delta_early_ok_d;
  logic [5:0]     shift_min_q, shift_min_d;
  logic           shift_any_q, shift_any_d;
  logic [5:0]     reach_late_q, reach_late_d, reach_early_q, reach_early_d;
  logic [1:0]     step_q, step_d;
  logic           lead_q, lead_d, wide_q, wide_d, inward_q, inward_d;

  // per bit
  logic [Bits-1:0]        run_on_q, run_on_d;
  logic [Bits-1:0][5:0]   run_lo_q, run_lo_d, best_lo_q, best_lo_d, best_hi_q, best_hi_d;
  logic [Bits-1:0][6:0]   best_len_q, best_len_d;
  logic [Bits-1:0][1:0]   runs_q, runs_d, part_track_q, part_track_d;
  logic [Bits-1:0]        part_error_q, part_error_d, part_cut_q, part_cut_d;
  logic [Bits-1:0]        unresolved_q, unresolved_d, cut_hi_q, cut_hi_d, cut_lo_q, cut_lo_d;
  logic [Bits-1:0][5:0]   shift_q, shift_d, found_q, found_d, candidate_q, candidate_d;
  logic [Bits-1:0]        counted_q, counted_d;
  logic [Bits-1:0][3:0]   confirm_q, confirm_d, vconfirm_q, vconfirm_d;
  logic [Bits-1:0]        two_q, two_d, far_q, far_d, other_q, other_d, lent_q, lent_d;
  logic [Bits-1:0][5:0]   span_q, span_d;
  logic [Bits-1:0]        ends_q, ends_d;

  // ----------------------------------------------------------------------
  // Window arithmetic
  // ----------------------------------------------------------------------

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

  function automatic logic [5:0] sat_add(input logic [5:0] code, input logic [5:0] step);
    logic [6:0] sum;
    sum = 7'(code) + 7'(step);
    return (sum > 7'd63) ? 6'd63 : sum[5:0];
  endfunction

  function automatic logic [5:0] sat_code(input logic signed [8:0] code);
    if (code < 0)        return 6'd0;
    else if (code > 63)  return 6'd63;
    else                 return code[5:0];
  endfunction

  function automatic logic [5:0] smaller(input logic [5:0] a, input logic [5:0] b);
    return (b < a) ? b : a;
  endfunction

  // ----------------------------------------------------------------------
  // Probe codes
  // ----------------------------------------------------------------------

  always_comb begin
    logic signed [8:0] index, start, best_lo, best_hi, found, shift, low2, common;
    index  = $signed({2'd0, apply_index_i});
    common = $signed({3'd0, shift_min_q});
    start = $signed({3'd0, part_start_q});
    low2  = $signed({7'd0, apply_index_i[1:0]});
    for (int b = 0; b < Bits; b++) begin
      best_lo = $signed({3'd0, best_lo_q[b]});
      best_hi = $signed({3'd0, best_hi_q[b]});
      found   = $signed({3'd0, found_q[b]});
      shift   = $signed({3'd0, shift_q[b]});
      unique case (sweep_q)
        SwMain:   probe_deskew_o[b*6 +: 6] = !lead_q ? apply_index_i[5:0]
                                             : (apply_index_i == '0) ? 6'd63 : 6'(apply_index_i - 7'd1);
        SwLateA:  probe_deskew_o[b*6 +: 6] = other_q[b] ? sat_code(best_hi - start - index)
                                                        : sat_code(best_lo - start - index);
        SwLateB:  probe_deskew_o[b*6 +: 6] = inward_q ? sat_code(9'sd64 - common + index) : sat_code(9'sd63 - index);
        SwEarlyA: probe_deskew_o[b*6 +: 6] = other_q[b] ? sat_code(best_lo + start + index)
                                                        : sat_code(best_hi + start + index);
        SwEarlyB: probe_deskew_o[b*6 +: 6] = inward_q ? sat_code(common - 9'sd1 - index) : sat_code(index);
        // the hidden edge found at the shifted strobe, then its visible edge there
        SwLateConfirm:  probe_deskew_o[b*6 +: 6] = (index < $signed(9'(ConfirmLen)))
            ? sat_code(9'sd63 - found - low2)
            : sat_code(best_lo - shift + 9'sd1 + low2);
        SwEarlyConfirm: probe_deskew_o[b*6 +: 6] = (index < $signed(9'(ConfirmLen)))
            ? sat_code(found + low2)
            : sat_code(best_hi + shift - 9'sd1 - low2);
        SwConfirmHi: probe_deskew_o[b*6 +: 6] = sat_code(best_hi - low2);
        default:     probe_deskew_o[b*6 +: 6] = sat_code(best_lo + low2);
      endcase
    end
    probe_starve_o = (sweep_q == SwMain || sweep_q == SwConfirmHi || sweep_q == SwConfirmLo)
                   ? target_starve_i : probe_starve_q;
    probe_step_o   = step_q;
  end

  // ----------------------------------------------------------------------
  // Smallest strobe shift of the bits, as a tree
  // ----------------------------------------------------------------------

  always_comb begin
    logic [5:0] pair [4];
    for (int i = 0; i < 4; i++) begin
      pair[i] = smaller(counted_q[2*i] ? candidate_q[2*i] : 6'd63,
                        counted_q[2*i+1] ? candidate_q[2*i+1] : 6'd63);
    end
    shift_min_d = smaller(smaller(pair[0], pair[1]), smaller(pair[2], pair[3]));
    shift_any_d = counted_q != '0;
  end

  // ----------------------------------------------------------------------
  // Nearest visible edge of each side, as a tree
  // ----------------------------------------------------------------------

  function automatic logic [5:0] least(input logic [Bits-1:0][5:0] value);
    return smaller(smaller(smaller(value[0], value[1]), smaller(value[2], value[3])),
                   smaller(smaller(value[4], value[5]), smaller(value[6], value[7])));
  endfunction

  // The sweep further out reads the strobe shift on the open windows' visible edges, or on the
  // visible edges of the windows cut at the other end, which move away from their cut, so it may
  // go as far as either kind stays in range.
  always_comb begin
    logic [Bits-1:0][5:0] late, early, late_other, early_other;
    logic [5:0] own_late, own_early, far_late, far_early;
    logic       open;
    for (int b = 0; b < Bits; b++) begin
      open           = part_error_q[b] || part_track_q[b] != TrkDone || part_cut_q[b];
      late[b]        = (cut_hi_q[b] && open) ? best_lo_q[b] : 6'd63;
      early[b]       = (cut_lo_q[b] && open) ? 6'd63 - best_hi_q[b] : 6'd63;
      late_other[b]  = (cut_lo_q[b] && !cut_hi_q[b]) ? best_hi_q[b] : 6'd63;
      early_other[b] = (cut_hi_q[b] && !cut_lo_q[b]) ? 6'd63 - best_lo_q[b] : 6'd63;
    end
    own_late      = least(late);
    own_early     = least(early);
    far_late      = ((cut_lo_q & ~cut_hi_q) != '0) ? least(late_other) : 6'd0;
    far_early     = ((cut_hi_q & ~cut_lo_q) != '0) ? least(early_other) : 6'd0;
    reach_late_d  = (far_late > own_late) ? far_late : own_late;
    reach_early_d = (far_early > own_early) ? far_early : own_early;
  end

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  logic running, tracking, partial, sweep_end;

  assign running = state_q == DsSweep && !start_q;
  assign partial = sweep_q == SwLateA || sweep_q == SwLateB || sweep_q == SwEarlyA || sweep_q == SwEarlyB;

  // a partial sweep stops once every tracked edge is found
  always_comb begin
    tracking = 1'b0;
    for (int b = 0; b < Bits; b++) begin
      if (part_track_q[b] == TrkWait || part_track_q[b] == TrkPass) tracking = 1'b1;
    end
  end

  assign sweep_stop_o = running && ((partial && !tracking) || (sweep_q == SwMain && wide_q));
  assign sweep_end    = running && (finished_i || (drained_i && sweep_stop_o));

  always_comb begin
    logic            pass, late_side, whole_any, found_any, own_any, wide_any, none_any;
    logic [Bits-1:0] cut_side, open_side, other_side, lost, far;
    logic [5:0]      code, part_step, delta_side, reach;
    logic [3:0]      room;
    logic [2:0]      far_step;
    logic            delta_ok;
    logic [6:0]      length;
    logic [8:0]      start;

    state_d          = state_q;
    sweep_d          = sweep_q;
    error_d          = error_q;
    fail_d           = fail_q;
    split_d          = split_q;
    start_d          = 1'b0;
    length_d         = length_q;
    shift_step_d     = shift_step_q;
    probe_starve_d   = probe_starve_q;
    part_start_d     = part_start_q;
    delta_late_d     = delta_late_q;
    delta_early_d    = delta_early_q;
    delta_late_ok_d  = delta_late_ok_q;
    delta_early_ok_d = delta_early_ok_q;
    run_on_d         = run_on_q;
    run_lo_d         = run_lo_q;
    best_lo_d        = best_lo_q;
    best_hi_d        = best_hi_q;
    best_len_d       = best_len_q;
    runs_d           = runs_q;
    part_track_d     = part_track_q;
    part_error_d     = part_error_q;
    part_cut_d       = part_cut_q;
    unresolved_d     = unresolved_q;
    cut_hi_d         = cut_hi_q;
    cut_lo_d         = cut_lo_q;
    shift_d          = shift_q;
    found_d          = found_q;
    candidate_d      = candidate_q;
    counted_d        = counted_q;
    confirm_d        = confirm_q;
    vconfirm_d       = vconfirm_q;
    two_d            = two_q;
    far_d            = far_q;
    other_d          = other_q;
    lent_d           = lent_q;
    span_d           = span_q;
    ends_d           = ends_q;
    step_d           = step_q;
    lead_d           = lead_q;
    wide_d           = wide_q;
    inward_d         = inward_q;
    pass             = 1'b0;
    code             = '0;
    length           = '0;
    found_any        = 1'b0;
    own_any          = 1'b0;
    wide_any         = 1'b0;
    none_any         = 1'b0;
    late_side        = 1'b0;
    whole_any        = 1'b0;
    cut_side         = '0;
    open_side        = '0;
    other_side       = '0;
    lost             = '0;
    far              = '0;

    // The partial sweep further out goes as many starve codes out as keep a visible edge in range
    // by the measured shift, at most StarveShift, and StarveShift when no shift was measured. It
    // starts one measured shift short of that edge's new place, so that it does not pay a burst
    // for every code of the shift.
    delta_side = (state_q == DsEarlyScan) ? delta_early_q    : delta_late_q;
    delta_ok   = (state_q == DsEarlyScan) ? delta_early_ok_q : delta_late_ok_q;
    reach      = (state_q == DsEarlyScan) ? reach_early_q    : reach_late_q;
    room       = (state_q == DsEarlyScan) ? 4'd15 - target_starve_i : target_starve_i;
    far_step   = '0;
    for (int j = 2; j <= StarveShift; j++) begin
      if (4'(j) <= room && (delta_ok ? 9'(j) * 9'(delta_side) < 9'(reach) : j == StarveShift)) far_step = 3'(j);
    end
    // two codes out even where the visible edges leave the range, for a window placed at its rim
    if (far_step == '0 && room >= 4'd2) far_step = 3'd2;
    start     = 9'(delta_side) * 9'(far_step - 3'd1);
    part_step = (start > 9'd63) ? 6'd63 : start[5:0];

    // results
    if (running && result_valid_i) begin
      for (int b = 0; b < Bits; b++) begin
        pass = even_pass_i[b] && odd_pass_i[b];
        unique case (sweep_q)
          SwMain: begin
            code = 6'(result_index_i - 7'(lead_q));
            if (lead_q && result_index_i == '0) begin
              ends_d[b] = pass;
            end else if (pass) begin
              if (lead_q && result_index_i == 7'd1 && ends_q[b]) wide_d = 1'b1;
              run_on_d[b] = 1'b1;
              if (!run_on_q[b]) run_lo_d[b] = code;
              length = 7'(code) - 7'(run_on_q[b] ? run_lo_q[b] : code) + 7'd1;
              if (length == 7'(RunMin) && runs_q[b] != 2'd3) runs_d[b] = runs_q[b] + 2'd1;
              if (length > best_len_q[b]) begin
                best_len_d[b] = length;
                best_lo_d[b]  = run_on_q[b] ? run_lo_q[b] : code;
                best_hi_d[b]  = code;
              end
            end else begin
              run_on_d[b] = 1'b0;
            end
          end
          SwLateA, SwEarlyA: begin
            // A window cut at the other end walks in from outside its visible edge to the first
            // pass, and its count is one more than the shift, as an open window's is.
            if (part_track_q[b] == TrkWait && other_q[b]) begin
              if (pass) begin
                part_track_d[b] = TrkDone;
                span_d[b]       = sat_add(sat_add(result_index_i[5:0], part_start_q), 6'd1);
                if (result_index_i == '0) part_error_d[b] = 1'b1;
              end else if ((sweep_q == SwLateA && 7'(best_hi_q[b]) <= result_index_i + 7'(part_start_q)) ||
                           (sweep_q == SwEarlyA &&
                            7'(best_lo_q[b]) + result_index_i + 7'(part_start_q) >= 7'd63)) begin
                part_track_d[b] = TrkDone;
                part_error_d[b] = 1'b1;
              end
            end
            // visible edge at the shifted strobe: first failing step
            if (part_track_q[b] == TrkPass) begin
              if (!pass) begin
                part_track_d[b] = TrkDone;
                shift_d[b]      = sat_add(result_index_i[5:0], part_start_q);
                if (result_index_i == '0) part_error_d[b] = 1'b1;
              end else if ((sweep_q == SwLateA && 7'(best_lo_q[b]) <= result_index_i + 7'(part_start_q)) ||
                           (sweep_q == SwEarlyA &&
                            7'(best_hi_q[b]) + result_index_i + 7'(part_start_q) >= 7'd63)) begin
                part_track_d[b] = TrkDone;
                part_error_d[b] = 1'b1;
              end
            end
          end
          SwLateB, SwEarlyB: begin
            // Hidden edge at the shifted strobe. In a finer setting with a measured shift the search
            // walks out from where code 63 (or 0) of the trained strobe now lies to the first
            // failing step, because a search walking in stops at the first chance pass, at the far
            // end of a ragged edge that spans about 12 codes in setting 0 at slow. In the full step
            // it walks in, which costs fewer bursts where a window stays cut.
            if (part_track_q[b] == TrkWait && inward_q) begin
              if (!pass) begin
                part_track_d[b] = TrkDone;
                found_d[b]      = shift_min_q - result_index_i[5:0];
              end else if (result_index_i + 7'd1 >= 7'(shift_min_q)) begin
                part_track_d[b] = TrkDone;
                found_d[b]      = '0;
                part_cut_d[b]   = 1'b1;
              end
            end else if (part_track_q[b] == TrkWait && pass) begin
              part_track_d[b] = TrkDone;
              found_d[b]      = result_index_i[5:0];
              if (result_index_i == '0) part_cut_d[b] = 1'b1;
            end
          end
          default: begin
            if (!pass && result_index_i >= 7'(ConfirmLen)) vconfirm_d[b] = vconfirm_q[b] & ~(4'd1 << result_index_i[1:0]);
            else if (!pass)                                confirm_d[b]  = confirm_q[b] & ~(4'd1 << result_index_i[1:0]);
          end
        endcase
      end
    end

    unique case (state_q)
      DsIdle, DsDone: ;

      DsSweep: begin
        if (sweep_end && sweep_q == SwMain) state_d = DsScan;
        else if (sweep_end)                 state_d = DsEnd;
      end

      // ------------------------------------------------------------------
      // End of a sweep, on its registered results
      // ------------------------------------------------------------------

      DsEnd: begin
        unique case (sweep_q)
          // A hidden edge found at the shifted strobe is confirmed; with none, there is nothing to
          // confirm.
          SwLateB, SwEarlyB, SwConfirmHi: begin
            for (int b = 0; b < Bits; b++) begin
              if (part_track_q[b] == TrkDone && !part_cut_q[b] && !part_error_q[b]) found_any = 1'b1;
              if (sweep_q == SwConfirmHi && !cut_hi_q[b]) best_hi_d[b] = best_hi_q[b] - confirm_shrink(confirm_q[b]);
              confirm_d[b]  = '1;
              vconfirm_d[b] = '1;
            end
            start_d  = 1'b1;
            state_d  = DsSweep;
            length_d = 7'(2 * ConfirmLen);
            if (sweep_q == SwLateB) begin
              sweep_d = SwLateConfirm;
            end else if (sweep_q == SwEarlyB) begin
              sweep_d = SwEarlyConfirm;
            end else begin
              sweep_d  = SwConfirmLo;
              length_d = 7'(ConfirmLen);
            end
            if (sweep_q == SwLateB && !found_any) begin
              start_d = 1'b0;
              state_d = DsLateScan;
            end else if (sweep_q == SwEarlyB && !found_any) begin
              start_d = 1'b0;
              state_d = DsEarlyScan;
            end
          end

          // Both edges at the shifted strobe move in past a failed probe; the strobe shift is
          // again the smallest over the bits of the sweep.
          SwLateConfirm, SwEarlyConfirm: begin
            for (int b = 0; b < Bits; b++) begin
              counted_d[b] = 1'b0;
              if ((sweep_q == SwLateConfirm && cut_hi_q[b]) || (sweep_q == SwEarlyConfirm && cut_lo_q[b])) begin
                found_d[b]     = sat_add(found_q[b], confirm_shrink(confirm_q[b]));
                counted_d[b]   = part_track_q[b] == TrkDone && !part_error_q[b] && !part_cut_q[b] && !lent_q[b];
                candidate_d[b] = shift_less(shift_q[b], confirm_shrink(vconfirm_q[b]));
              end
            end
            state_d = DsMin;
          end

          SwConfirmLo: begin
            for (int b = 0; b < Bits; b++) begin
              if (!cut_lo_q[b]) best_lo_d[b] = sat_add(best_lo_q[b], confirm_shrink(confirm_q[b]));
            end
            sweep_d      = SwLateA;
            length_d     = 7'(PartialLength);
            part_start_d = '0;
            if (cut_hi_q != '0 && target_starve_i != 4'd0) begin
              start_d = 1'b1;
              state_d = DsSweep;
            end else begin
              state_d = DsLateScan;
            end
          end

          // Strobe shift in deskew codes, the smallest any open window saw, because chance passes
          // past a ragged edge can only lengthen a bit's count. Where every open window lost its
          // visible edge, the windows cut at the other end give it.
          default: begin
            for (int b = 0; b < Bits; b++) begin
              if (!other_q[b] && part_track_q[b] == TrkDone && !part_error_q[b]) own_any = 1'b1;
            end
            for (int b = 0; b < Bits; b++) begin
              counted_d[b]   = part_track_q[b] == TrkDone && !part_error_q[b] && (other_q[b] != own_any);
              candidate_d[b] = other_q[b] ? span_q[b] : shift_q[b];
            end
            state_d = DsMin;
          end
        endcase
      end

      DsMin: state_d = DsShiftSet;

      DsShiftSet: begin
        for (int b = 0; b < Bits; b++) begin
          if (counted_q[b] && !other_q[b]) shift_d[b] = shift_min_q;
        end
        if (sweep_q == SwLateA || sweep_q == SwEarlyA) begin
          if (shift_any_q && shift_step_q == 3'd1) begin
            if (sweep_q == SwLateA && (!delta_late_ok_q || shift_min_q - 6'd1 < delta_late_q)) begin
              delta_late_d    = shift_min_q - 6'd1;
              delta_late_ok_d = 1'b1;
            end
            if (sweep_q == SwEarlyA && (!delta_early_ok_q || shift_min_q - 6'd1 < delta_early_q)) begin
              delta_early_d    = shift_min_q - 6'd1;
              delta_early_ok_d = 1'b1;
            end
          end
          // An open window that lost its visible edge takes the shift measured at the same strobe
          for (int b = 0; b < Bits; b++) begin
            lent_d[b] = !other_q[b] && part_track_q[b] == TrkDone && part_error_q[b] && shift_any_q;
            if (lent_d[b]) begin
              shift_d[b]      = shift_min_q;
              part_error_d[b] = 1'b0;
            end
            if (part_track_q[b] == TrkPass) part_error_d[b] = 1'b1;
            if (other_q[b])                  part_track_d[b] = TrkIdle;
            else if (part_track_q[b] != TrkIdle) part_track_d[b] = TrkWait;
          end
          other_d = '0;
          if (sweep_q == SwLateA) sweep_d = SwLateB;
          else                    sweep_d = SwEarlyB;
          inward_d = shift_any_q && step_q != DskStepTop;
          length_d = 7'(PartialLength);
          start_d  = 1'b1;
          state_d  = DsSweep;
        end else begin
          for (int b = 0; b < Bits; b++) begin
            if (lent_q[b] && shift_any_q) shift_d[b] = shift_min_q;
          end
          // The final starve move adds this side's delta, so the delta follows the confirmed
          // shift. The first count can run long by chance passes past a ragged edge.
          if (shift_any_q && shift_step_q == 3'd1) begin
            if (sweep_q == SwLateConfirm) delta_late_d  = shift_min_q - 6'd1;
            else                          delta_early_d = shift_min_q - 6'd1;
          end
          if (sweep_q == SwLateConfirm) state_d = DsLateScan;
          else                          state_d = DsEarlyScan;
        end
      end

      // ------------------------------------------------------------------
      // Main sweep: windows, cut edges and their confirmation
      // ------------------------------------------------------------------

      DsScan: begin
        for (int b = 0; b < Bits; b++) begin
          part_error_d[b] = 1'b0;
          part_cut_d[b]   = 1'b0;
          cut_lo_d[b]     = best_len_q[b] != '0 && best_lo_q[b] == 6'd0;
          cut_hi_d[b]     = best_len_q[b] != '0 && best_hi_q[b] == 6'd63;
          other_d[b]      = 1'b0;
          part_track_d[b] = cut_hi_d[b] ? TrkPass : TrkIdle;
          lent_d[b]       = 1'b0;
          unresolved_d[b] = (target_starve_i == 4'd0) && cut_hi_d[b];
          confirm_d[b]    = '1;
          if (runs_q[b] > 2'd1)             split_d  = 1'b1;
          if (cut_lo_d[b] && cut_hi_d[b])   wide_any = 1'b1;
          if (best_len_q[b] == '0)          none_any = 1'b1;
        end
        shift_step_d     = 3'd1;
        two_d            = '0;
        far_d            = '0;
        probe_starve_d   = target_starve_i - 4'd1;
        delta_late_ok_d  = 1'b0;
        delta_early_ok_d = 1'b0;
        sweep_d          = SwConfirmHi;
        length_d         = 7'(ConfirmLen);
        // A window that passes at both ends of a finer setting is wider than its range. The pick
        // reads widths in starve codes, which uneven starve steps distort, so the byte is swept
        // again in the full step, whose range is sized for the widest eye. The main sweep of a
        // finer setting leads with code 63, so that it can stop at code 0.
        if ((wide_q || wide_any) && step_q != DskStepTop) begin
          step_d     = DskStepTop;
          lead_d     = 1'b0;
          wide_d     = 1'b0;
          sweep_d    = SwMain;
          length_d   = 7'd64;
          start_d    = 1'b1;
          state_d    = DsSweep;
          run_on_d   = '0;
          runs_d     = '0;
          best_len_d = '0;
          best_lo_d  = '0;
          best_hi_d  = '0;
        end else if (none_any) begin
          error_d = ErrDeskewNone;
          fail_d  = 1'b1;
        end else if (wide_any) begin
          error_d = ErrDeskewWide;
          fail_d  = 1'b1;
        end else begin
          start_d = 1'b1;
          state_d = DsSweep;
        end
      end

      // A window still cut at the strobe one starve code away is left to the width of a whole
      // window. Only when no window of the byte is whole, as at fast where a window spans most of
      // the deskew range, is the side swept once more, further out.
      DsLateScan, DsEarlyScan: begin
        late_side = state_q == DsLateScan;
        cut_side  = late_side ? cut_hi_q : cut_lo_q;
        for (int b = 0; b < Bits; b++) begin
          open_side[b] = cut_side[b] && (part_error_q[b] || part_track_q[b] != TrkDone || part_cut_q[b]);
          lost[b]      = cut_side[b] && part_error_q[b] && part_track_q[b] == TrkDone && !part_cut_q[b];
          far[b]       = cut_side[b] && !part_error_q[b] && part_track_q[b] == TrkDone && part_cut_q[b];
          other_side[b] = late_side ? cut_lo_q[b] && !cut_hi_q[b] : cut_hi_q[b] && !cut_lo_q[b];
        end
        whole_any = ((~cut_hi_q & ~cut_lo_q) != '0) || ((cut_side & ~open_side) != '0) ||
                    (!late_side && (cut_hi_q & ~unresolved_q) != '0);

        // Windows that lost their visible edge one code out, or two codes out after a cut one
        // code out, with no shift measured over that last step
        for (int b = 0; b < Bits; b++) begin
          if (cut_side[b] && shift_step_q == 3'd1) begin
            two_d[b] = lost[b];
            far_d[b] = far[b];
          end else if (cut_side[b] && shift_step_q == 3'd2) begin
            two_d[b] = two_q[b] | (far_q[b] & lost[b]);
          end
        end

        if (open_side != '0 && !whole_any && shift_step_q == 3'd1 && far_step != '0) begin
          shift_step_d   = far_step;
          probe_starve_d = late_side ? target_starve_i - 4'(far_step) : target_starve_i + 4'(far_step);
          part_start_d   = delta_ok ? part_step : '0;
          for (int b = 0; b < Bits; b++) begin
            part_cut_d[b]   = 1'b0;
            part_error_d[b] = 1'b0;
            other_d[b]      = other_side[b];
            part_track_d[b] = open_side[b] ? TrkPass : other_side[b] ? TrkWait : TrkIdle;
          end
          if (late_side) sweep_d = SwLateA;
          else           sweep_d = SwEarlyA;
          length_d = 7'(PartialLength);
          start_d  = 1'b1;
          state_d  = DsSweep;
        end else if (late_side) begin
          shift_step_d   = 3'd1;
          probe_starve_d = target_starve_i + 4'd1;
          part_start_d   = '0;
          for (int b = 0; b < Bits; b++) begin
            unresolved_d[b] = unresolved_q[b] | open_side[b] | (cut_lo_q[b] && target_starve_i == 4'd15);
            part_cut_d[b]   = 1'b0;
            part_error_d[b] = 1'b0;
            part_track_d[b] = cut_lo_q[b] ? TrkPass : TrkIdle;
          end
          sweep_d  = SwEarlyA;
          length_d = 7'(PartialLength);
          if (cut_lo_q != '0 && target_starve_i != 4'd15) begin
            start_d = 1'b1;
            state_d = DsSweep;
          end else begin
            state_d = DsEarlyScan;
          end
        end else begin
          // Where no window of the byte can be placed, a window that lost its visible edge over
          // one starve step is cut before that step by at most the step less the range's slack
          // around the window, a code or two at fast, so it is placed with its cut edge at the
          // range end there: at the trained code, or one code out by the shift measured there.
          // No strobe shift across the last step can be measured, since no edge of the byte stays
          // in range over it.
          for (int b = 0; b < Bits; b++) unresolved_d[b] = unresolved_q[b] | open_side[b];
          if (unresolved_d == '1) begin
            for (int b = 0; b < Bits; b++) begin
              if (two_d[b]) begin
                found_d[b]      = '0;
                shift_d[b]      = !far_d[b] ? 6'd1 : sat_add(cut_hi_q[b] ? delta_late_q : delta_early_q, 6'd1);
                unresolved_d[b] = 1'b0;
              end
            end
          end
          state_d = DsDone;
        end
      end

      default: state_d = DsIdle;
    endcase

    if (fail_d) state_d = DsIdle;

    if (start_i) begin
      state_d    = DsSweep;
      sweep_d    = SwMain;
      length_d   = (target_step_i != DskStepTop) ? 7'd65 : 7'd64;
      start_d    = 1'b1;
      step_d     = target_step_i;
      lead_d     = target_step_i != DskStepTop;
      wide_d     = 1'b0;
      inward_d   = 1'b0;
      error_d    = ErrNone;
      fail_d     = 1'b0;
      split_d    = 1'b0;
      run_on_d   = '0;
      runs_d     = '0;
      best_len_d = '0;
      best_lo_d  = '0;
      best_hi_d  = '0;
    end else if (abort_i) begin
      state_d = DsIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= DsIdle;
      sweep_q          <= SwMain;
      error_q          <= ErrNone;
      fail_q           <= 1'b0;
      split_q          <= 1'b0;
      start_q          <= 1'b0;
      length_q         <= '0;
      shift_step_q     <= 3'd1;
      probe_starve_q   <= StarveMid;
      part_start_q     <= '0;
      delta_late_q     <= '0;
      delta_early_q    <= '0;
      delta_late_ok_q  <= 1'b0;
      delta_early_ok_q <= 1'b0;
      shift_min_q      <= '0;
      shift_any_q      <= 1'b0;
      reach_late_q     <= '0;
      reach_early_q    <= '0;
      step_q           <= DskStepTop;
      lead_q           <= 1'b0;
      wide_q           <= 1'b0;
      inward_q         <= 1'b0;
      two_q            <= '0;
      far_q            <= '0;
      other_q          <= '0;
      lent_q           <= '0;
      span_q           <= '0;
      ends_q           <= '0;
      run_on_q         <= '0;
      run_lo_q         <= '0;
      best_lo_q        <= '0;
      best_hi_q        <= '0;
      best_len_q       <= '0;
      runs_q           <= '0;
      part_track_q     <= '0;
      part_error_q     <= '0;
      part_cut_q       <= '0;
      unresolved_q     <= '0;
      cut_hi_q         <= '0;
      cut_lo_q         <= '0;
      shift_q          <= '0;
      found_q          <= '0;
      candidate_q      <= '0;
      counted_q        <= '0;
      confirm_q        <= '0;
      vconfirm_q       <= '0;
    end else begin
      state_q          <= state_d;
      sweep_q          <= sweep_d;
      error_q          <= error_d;
      fail_q           <= fail_d;
      split_q          <= split_d;
      start_q          <= start_d;
      length_q         <= length_d;
      shift_step_q     <= shift_step_d;
      probe_starve_q   <= probe_starve_d;
      part_start_q     <= part_start_d;
      delta_late_q     <= delta_late_d;
      delta_early_q    <= delta_early_d;
      delta_late_ok_q  <= delta_late_ok_d;
      delta_early_ok_q <= delta_early_ok_d;
      if (state_q == DsMin) shift_min_q <= shift_min_d;
      if (state_q == DsMin) shift_any_q <= shift_any_d;
      reach_late_q     <= reach_late_d;
      reach_early_q    <= reach_early_d;
      step_q           <= step_d;
      lead_q           <= lead_d;
      wide_q           <= wide_d;
      inward_q         <= inward_d;
      two_q            <= two_d;
      far_q            <= far_d;
      other_q          <= other_d;
      lent_q           <= lent_d;
      span_q           <= span_d;
      ends_q           <= ends_d;
      run_on_q         <= run_on_d;
      run_lo_q         <= run_lo_d;
      best_lo_q        <= best_lo_d;
      best_hi_q        <= best_hi_d;
      best_len_q       <= best_len_d;
      runs_q           <= runs_d;
      part_track_q     <= part_track_d;
      part_error_q     <= part_error_d;
      part_cut_q       <= part_cut_d;
      unresolved_q     <= unresolved_d;
      cut_hi_q         <= cut_hi_d;
      cut_lo_q         <= cut_lo_d;
      shift_q          <= shift_d;
      found_q          <= found_d;
      candidate_q      <= candidate_d;
      counted_q        <= counted_d;
      confirm_q        <= confirm_d;
      vconfirm_q       <= vconfirm_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign sweep_start_o    = start_q;
  assign sweep_length_o   = length_q;
  assign sweep_run_o      = running;
  assign best_lo_o        = best_lo_q;
  assign best_hi_o        = best_hi_q;
  assign found_o          = found_q;
  assign shift_o          = shift_q;
  assign cut_lo_o         = cut_lo_q;
  assign cut_hi_o         = cut_hi_q;
  assign unresolved_o     = unresolved_q;
  assign delta_late_o     = delta_late_q;
  assign delta_early_o    = delta_early_q;
  assign delta_late_ok_o  = delta_late_ok_q;
  assign delta_early_ok_o = delta_early_ok_q;
  assign split_o          = split_q;
  assign done_o           = state_q == DsDone;
  assign fail_o           = fail_q;
  assign error_o          = error_q;

endmodule
