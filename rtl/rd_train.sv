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
  input  logic [Bits-1:0]      even_pass_i,
  input  logic [Bits-1:0]      odd_pass_i,

  // codes
  output logic [3:0]           starve_o,
  output logic [2:0]           dcd_o,
  output logic [Bits*6-1:0]    deskew_o,

  // status
  output logic                 busy_o,
  output logic                 done_o,
  output logic                 fail_o,
  output logic [1:0]           step_o,
  output logic [3:0]           error_o,
  output logic                 split_o,
  output logic [11:0]          word_clocks_o
);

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

  typedef struct packed {
    train_state_e  state;
    sweep_e        sweep;
    train_step_e   step;
    train_error_e  error;
    logic [5:0]    count;
    logic [10:0]   step_cycles;
    logic [11:0]   clocks;
    logic [4:0]    gate_slot;
    logic [1:0]    verify;
    logic          done;
    logic          fail;
    logic          split;
    logic          wide;
    logic [3:0]    starve;
    logic [3:0]    target_starve;
    logic [3:0]    probe_starve;
    logic [2:0]    dcd;
    logic [2:0]    target_dcd;
    logic [2:0]    shift_step;
    logic [5:0]    delta_late;
    logic [5:0]    delta_early;
    logic          delta_late_ok;
    logic          delta_early_ok;
  } train_regs_t;

  function automatic train_regs_t regs_reset();
    train_regs_t regs;
    regs               = '0;
    regs.state         = StIdle;
    regs.sweep         = SwCoarse;
    regs.step          = StepIdle;
    regs.error         = ErrNone;
    regs.gate_slot     = 5'd1;
    regs.starve        = StarveMid;
    regs.target_starve = StarveMid;
    regs.probe_starve  = StarveMid;
    regs.dcd           = DcdMid;
    regs.target_dcd    = DcdMid;
    regs.shift_step    = 3'd1;
    return regs;
  endfunction

  train_regs_t q, d;

  // ----------------------------------------------------------------------
  // Per-bit state
  // ----------------------------------------------------------------------

  // edge search of the coarse extension, one for each parity of a bit
  typedef struct packed {
    logic [1:0]  late_track;
    logic [5:0]  late_in;
    logic [5:0]  late_out;
    logic [1:0]  early_track;
    logic [5:0]  early_in;
    logic [5:0]  early_out;
  } edge_regs_t;

  typedef struct packed {
    logic [5:0]  deskew;
    // coarse sweep and extension
    logic [15:0] even_mask;
    logic [15:0] odd_mask;
    edge_regs_t  even_edges;
    edge_regs_t  odd_edges;
    logic        extend;
    // deskew sweep and partial sweeps
    logic        run_on;
    logic [5:0]  run_lo;
    logic [5:0]  best_lo;
    logic [5:0]  best_hi;
    logic [6:0]  best_len;
    logic [1:0]  runs;
    logic [1:0]  part_track;
    logic        part_error;
    logic        part_cut;
    logic        unresolved;
    logic [5:0]  shift;
    logic [5:0]  found;
    logic        cut_hi;
    logic        cut_lo;
    logic [3:0]  confirm;
    logic [3:0]  vconfirm;
  } bit_regs_t;

  localparam int unsigned BitWidth = $bits(bit_regs_t);

  function automatic bit_regs_t bit_reset();
    bit_regs_t regs;
    regs        = '0;
    regs.deskew = DeskewMid;
    return regs;
  endfunction

  // Icarus 13 rejects a variable index into a struct member or into an array of structs, so all
  // bits share one flat vector and each loop copies bit b out of [b*BitWidth +: BitWidth] into a
  // local struct and back. Where a block reads only some fields of its copy, the copy is exempt
  // from the unused-signal lint.
  logic [Bits*BitWidth-1:0]  bits_q, bits_d;

  /* verilator lint_off UNUSEDSIGNAL */
  function automatic edge_regs_t edge_of(input bit_regs_t regs, input int parity);
    return (parity != 0) ? regs.odd_edges : regs.even_edges;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  logic [Bits-1:0][5:0]      deskew_codes;
  logic [Bits-1:0]           cut_hi_bits, cut_lo_bits, unresolved_bits;

  always_comb begin
    /* verilator lint_off UNUSEDSIGNAL */
    bit_regs_t bit_q;
    /* verilator lint_on UNUSEDSIGNAL */
    for (int b = 0; b < Bits; b++) begin
      bit_q              = bits_q[b*BitWidth +: BitWidth];
      deskew_codes[b]    = bit_q.deskew;
      cut_hi_bits[b]     = bit_q.cut_hi;
      cut_lo_bits[b]     = bit_q.cut_lo;
      unresolved_bits[b] = bit_q.unresolved;
    end
  end

  // ----------------------------------------------------------------------
  // Burst pacing
  // ----------------------------------------------------------------------

  logic       gate_cmd, sweep_cmd, sweep_start, stop_request, sweep_drained, sweep_finished;
  logic [6:0] sweep_length, apply_index, result_index;

  rd_sweep u_sweep (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .run_i          (q.state == StSweep),
    .start_i        (sweep_start),
    .length_i       (sweep_length),
    .stop_i         (stop_request),
    .apply_i        (apply_i),
    .result_valid_i (result_valid_i),
    .cmd_o          (sweep_cmd),
    .apply_index_o  (apply_index),
    .result_index_o (result_index),
    .drained_o      (sweep_drained),
    .finished_o     (sweep_finished)
  );

  assign cmd_o = gate_cmd | sweep_cmd;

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
  logic signed [10:0]  centre2 [2*Bits];
  logic signed [11:0]  centre4 [Bits];
  logic signed [12:0]  centre_sum, duty_sum;
  logic signed [11:0]  centre_min, centre_max;
  logic signed [17:0]  duty_scaled;
  logic signed [12:0]  starve_calc;
  logic signed [9:0]   dcd_calc;

  always_comb begin
    bit_regs_t         bit_q;
    /* verilator lint_off UNUSEDSIGNAL */
    edge_regs_t        edge_q;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0]       mask;
    logic [4:0]        lo, hi;
    logic signed [9:0] v_lo, v_hi;
    centre_min = 12'sd2047;
    centre_max = -12'sd2048;
    duty_sum   = '0;
    for (int b = 0; b < Bits; b++) begin
      bit_q = bits_q[b*BitWidth +: BitWidth];
      for (int parity = 0; parity < 2; parity++) begin
        mask   = (parity != 0) ? bit_q.odd_mask : bit_q.even_mask;
        edge_q = edge_of(bit_q, parity);
        lo     = first_set(mask);
        hi     = last_set(mask);
        if (mask != '0) begin
          v_lo = mask[0]  ? 10'sd1 - $signed({4'd0, edge_q.early_out})
                          : $signed({3'd0, lo, 2'd0});
          v_hi = mask[15] ? 10'sd59 + $signed({4'd0, edge_q.late_out})
                          : $signed({3'd0, hi, 2'd0});
        end else if (edge_q.late_track == TrkDone) begin
          v_lo = 10'sd60 + $signed({4'd0, edge_q.late_in});
          v_hi = 10'sd59 + $signed({4'd0, edge_q.late_out});
        end else begin
          v_lo = 10'sd1 - $signed({4'd0, edge_q.early_out});
          v_hi = -$signed({4'd0, edge_q.early_in});
        end
        centre2[2*b+parity] = 11'(v_lo) + 11'(v_hi);
      end
      centre4[b] = 12'(centre2[2*b]) + 12'(centre2[2*b+1]);
      if (centre4[b] < centre_min) centre_min = centre4[b];
      if (centre4[b] > centre_max) centre_max = centre4[b];
      duty_sum = duty_sum + 13'(centre2[2*b]) - 13'(centre2[2*b+1]);
    end
    centre_sum  = 13'(centre_min) + 13'(centre_max);
    starve_calc = (centre_sum + 13'sd16) >>> 5;
    duty_scaled = 18'(duty_sum) * $signed(18'(DcdGain));
    dcd_calc    = 10'sd4 - 10'((duty_scaled + 18'sd128) >>> 8);
  end

  // final deskew code of each bit, from twice the window centre
  logic signed [8:0] final_code [Bits];
  logic              width_found;

  always_comb begin
    /* verilator lint_off UNUSEDSIGNAL */
    bit_regs_t         bit_q;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [8:0] low [Bits];
    logic signed [8:0] high [Bits];
    logic signed [8:0] width, twice;
    width       = '0;
    width_found = 1'b0;
    for (int b = 0; b < Bits; b++) begin
      bit_q   = bits_q[b*BitWidth +: BitWidth];
      low[b]  = $signed({3'd0, bit_q.best_lo});
      high[b] = $signed({3'd0, bit_q.best_hi});
      // hidden edge from the partial sweep: its own edge there, moved by the strobe's shift
      if (bit_q.cut_hi) begin
        high[b] = 9'sd62 - $signed({3'd0, bit_q.found}) + $signed({3'd0, bit_q.shift});
      end
      if (bit_q.cut_lo) begin
        low[b] = $signed({3'd0, bit_q.found}) - $signed({3'd0, bit_q.shift}) + 9'sd1;
      end
    end
    for (int b = Bits - 1; b >= 0; b--) begin
      if (!unresolved_bits[b]) begin
        width       = high[b] - low[b];
        width_found = 1'b1;
      end
    end
    // Every bit's window has the same width at one strobe setting, so a window still cut after
    // the partial sweep is placed from its visible edge and a whole window of the same sweep.
    for (int b = 0; b < Bits; b++) begin
      if (unresolved_bits[b] && cut_hi_bits[b])  twice = 9'sd2 * low[b] + width;
      else if (unresolved_bits[b])               twice = 9'sd2 * high[b] - width;
      else                                       twice = low[b] + high[b];
      final_code[b] = (twice + 9'sd1) >>> 1;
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

  logic [Bits-1:0][5:0]  probe_deskew;
  logic [5:0]            part_start;

  // A partial sweep StarveShift codes away starts StarveShift - 1 measured strobe shifts in from
  // the main sweep's edge, so that it does not pay a burst for every code of the shift.
  always_comb begin
    logic [8:0] start;
    start = '0;
    if (q.shift_step != 3'd1 && q.sweep == SwLateA && q.delta_late_ok) begin
      start = 9'(q.delta_late) * 9'(q.shift_step - 3'd1);
    end else if (q.shift_step != 3'd1 && q.sweep == SwEarlyA && q.delta_early_ok) begin
      start = 9'(q.delta_early) * 9'(q.shift_step - 3'd1);
    end
    part_start = (start > 9'd63) ? 6'd63 : start[5:0];
  end

  always_comb begin
    /* verilator lint_off UNUSEDSIGNAL */
    bit_regs_t         bit_q;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [8:0] index, start, best_lo, best_hi, found, shift;
    index = $signed({2'd0, apply_index});
    start = $signed({3'd0, part_start});
    for (int b = 0; b < Bits; b++) begin
      bit_q   = bits_q[b*BitWidth +: BitWidth];
      best_lo = $signed({3'd0, bit_q.best_lo});
      best_hi = $signed({3'd0, bit_q.best_hi});
      found   = $signed({3'd0, bit_q.found});
      shift   = $signed({3'd0, bit_q.shift});
      probe_deskew[b] = bit_q.deskew;
      unique case (q.sweep)
        SwCoarse:   probe_deskew[b] = DeskewMid;
        SwExtLate:  probe_deskew[b] = bit_q.extend ? sat_code(9'sd31 - index) : DeskewMid;
        SwExtEarly: probe_deskew[b] = bit_q.extend ? sat_code(9'sd33 + index) : DeskewMid;
        SwMain:     probe_deskew[b] = apply_index[5:0];
        SwLateA:    probe_deskew[b] = sat_code(best_lo - start - index);
        SwLateB:    probe_deskew[b] = sat_code(9'sd63 - index);
        SwEarlyA:   probe_deskew[b] = sat_code(best_hi + start + index);
        SwEarlyB:   probe_deskew[b] = sat_code(index);
        // the hidden edge found at the shifted strobe, then its visible edge there
        SwLateConfirm:  probe_deskew[b] = (index < $signed(9'(ConfirmLen)))
            ? sat_code(9'sd63 - found - (index & 9'sd3))
            : sat_code(best_lo - shift + 9'sd1 + (index & 9'sd3));
        SwEarlyConfirm: probe_deskew[b] = (index < $signed(9'(ConfirmLen)))
            ? sat_code(found + (index & 9'sd3))
            : sat_code(best_hi + shift - 9'sd1 - (index & 9'sd3));
        SwConfirmHi:    probe_deskew[b] = sat_code(best_hi - (index & 9'sd3));
        SwConfirmLo:    probe_deskew[b] = sat_code(best_lo + (index & 9'sd3));
        default:    probe_deskew[b] = bit_q.deskew;
      endcase
    end
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic step_over;

  always_comb begin
    unique case (q.step)
      StepGate:   step_over = q.step_cycles >= 11'(GateBudget);
      StepCoarse: step_over = q.step_cycles >= 11'(CoarseBudget);
      StepDeskew: step_over = q.step_cycles >= 11'(DeskewBudget);
      default:    step_over = 1'b0;
    endcase
  end

  always_comb begin
    bit_regs_t   bit_q, bit_d;
    /* verilator lint_off UNUSEDSIGNAL */
    edge_regs_t  edge_q;
    /* verilator lint_on UNUSEDSIGNAL */
    edge_regs_t  edge_d;
    logic        pass, p, busy_track, found_any, shift_seen, extend_any, wide_any, none_any;
    logic [15:0] mask;
    logic [5:0]  k, code, shift_min;

    d             = q;
    d.step_cycles = (q.step_cycles == 11'h7FF) ? q.step_cycles : q.step_cycles + 11'd1;
    bits_d        = bits_q;

    gate_cmd     = 1'b0;
    sweep_start  = 1'b0;
    sweep_length = '0;
    stop_request = 1'b0;
    found_any    = 1'b0;
    shift_seen   = 1'b0;
    extend_any   = 1'b0;
    wide_any     = 1'b0;
    none_any     = 1'b0;
    shift_min    = 6'd63;

    if (q.state != StIdle && q.state != StDone && q.state != StFail) begin
      d.clocks = (q.clocks == 12'hFFF) ? q.clocks : q.clocks + 12'd1;
    end

    unique case (q.state)

      // ------------------------------------------------------------------
      // Start
      // ------------------------------------------------------------------

      StIdle, StDone, StFail: begin
        if (start_i) begin
          d.state       = StGateIssue;
          d.step        = StepGate;
          d.step_cycles = '0;
          d.error       = ErrNone;
          d.done        = 1'b0;
          d.fail        = 1'b0;
          d.split       = 1'b0;
          d.clocks      = '0;
          d.gate_slot   = 5'd1;
          d.starve      = StarveMid;
          d.dcd         = DcdMid;
          for (int b = 0; b < Bits; b++) begin
            bit_d        = bits_d[b*BitWidth +: BitWidth];
            bit_d.deskew = DeskewMid;
            bits_d[b*BitWidth +: BitWidth] = bit_d;
          end
        end
      end

      // ------------------------------------------------------------------
      // Gate: first rck with the gate open wide
      // ------------------------------------------------------------------

      StGateIssue: begin
        gate_cmd = 1'b1;
        d.wide   = 1'b1;
        d.count  = '0;
        d.state  = StGateWait;
      end

      StGateWait: begin
        d.count = q.count + 6'd1;
        if (seen_i) begin
          // The first rck is seen two slots after its own slot, and the gate enable is registered
          // once more, so the gate opens one slot ahead of that rck's slot.
          if (q.count < 6'(GateLead + 1) || q.count > 6'(GateLead + 24)) begin
            d.error = ErrGateSlot;
            d.state = StFail;
          end else begin
            d.gate_slot = 5'(q.count - 6'(GateLead));
            d.count     = '0;
            d.state     = StGateDrain;
          end
        end else if (q.count == 6'(GateWait)) begin
          d.error = ErrGateNoStrobe;
          d.state = StFail;
        end
      end

      // hold the gate open over the rest of the burst, then idle
      StGateDrain: begin
        d.count = q.count + 6'd1;
        if (q.count == 6'd8) begin
          d.wide  = 1'b0;
          d.count = '0;
          d.state = StGateRest;
        end
      end

      StGateRest: begin
        d.count = q.count + 6'd1;
        if (q.count == 6'd16) begin
          d.verify = '0;
          d.state  = StVerifyIssue;
        end
      end

      StVerifyIssue: begin
        gate_cmd = 1'b1;
        d.count  = '0;
        d.state  = StVerifyWait;
      end

      StVerifyWait: begin
        d.count = q.count + 6'd1;
        if (result_valid_i) begin
          if (!result_complete_i) begin
            d.error = ErrGateVerify;
            d.state = StFail;
          end else if (q.verify == 2'(VerifyCount - 1)) begin
            d.step        = StepCoarse;
            d.step_cycles = '0;
            d.sweep       = SwCoarse;
            d.state       = StSweep;
            sweep_start   = 1'b1;
            sweep_length  = 7'd16;
          end else begin
            d.verify = q.verify + 2'd1;
            d.state  = StVerifyIssue;
          end
        end else if (q.count == 6'd63) begin
          d.error = ErrGateVerify;
          d.state = StFail;
        end
      end

      // ------------------------------------------------------------------
      // Sweep: probe codes, results and the next sweep
      // ------------------------------------------------------------------

      StSweep: begin
        // codes change as the gate opens for the probe
        if (apply_i) begin
          for (int b = 0; b < Bits; b++) begin
            bit_d        = bits_d[b*BitWidth +: BitWidth];
            bit_d.deskew = probe_deskew[b];
            bits_d[b*BitWidth +: BitWidth] = bit_d;
          end
          unique case (q.sweep)
            SwCoarse:                         begin d.starve = apply_index[3:0]; d.dcd = DcdMid;       end
            SwExtLate:                        begin d.starve = 4'd15;            d.dcd = DcdMid;       end
            SwExtEarly:                       begin d.starve = 4'd0;             d.dcd = DcdMid;       end
            SwMain, SwConfirmHi, SwConfirmLo: begin d.starve = q.target_starve;  d.dcd = q.target_dcd; end
            default:                          begin d.starve = q.probe_starve;   d.dcd = q.target_dcd; end
          endcase
        end

        if (result_valid_i) begin
          k = 6'(result_index) + 6'd1;
          for (int b = 0; b < Bits; b++) begin
            bit_q = bits_q[b*BitWidth +: BitWidth];
            bit_d = bits_d[b*BitWidth +: BitWidth];
            pass  = even_pass_i[b] && odd_pass_i[b];
            unique case (q.sweep)
              SwCoarse: begin
                mask = bit_q.even_mask;
                mask[result_index[3:0]] = even_pass_i[b];
                bit_d.even_mask = mask;
                mask = bit_q.odd_mask;
                mask[result_index[3:0]] = odd_pass_i[b];
                bit_d.odd_mask = mask;
              end
              SwExtLate, SwExtEarly: begin
                for (int parity = 0; parity < 2; parity++) begin
                  p      = (parity != 0) ? odd_pass_i[b] : even_pass_i[b];
                  edge_q = edge_of(bit_q, parity);
                  edge_d = edge_of(bit_d, parity);
                  if (q.sweep == SwExtLate) begin
                    if (edge_q.late_track == TrkWait && p) begin
                      edge_d.late_track = TrkPass;
                      edge_d.late_in    = k;
                    end else if (edge_q.late_track == TrkPass && !p) begin
                      edge_d.late_track = TrkDone;
                      edge_d.late_out   = k;
                    end
                  end else begin
                    if (edge_q.early_track == TrkWait && p) begin
                      edge_d.early_track = TrkPass;
                      edge_d.early_in    = k;
                    end else if (edge_q.early_track == TrkPass && !p) begin
                      edge_d.early_track = TrkDone;
                      edge_d.early_out   = k;
                    end
                  end
                  if (parity != 0) bit_d.odd_edges  = edge_d;
                  else             bit_d.even_edges = edge_d;
                end
              end
              SwMain: begin
                code = result_index[5:0];
                if (pass) begin
                  bit_d.run_on = 1'b1;
                  if (!bit_q.run_on) bit_d.run_lo = code;
                  if (7'(code) - 7'(bit_q.run_on ? bit_q.run_lo : code) + 7'd1 == 7'(RunMin) &&
                      bit_q.runs != 2'd3) begin
                    bit_d.runs = bit_q.runs + 2'd1;
                  end
                  if (7'(code) - 7'(bit_q.run_on ? bit_q.run_lo : code) + 7'd1 > bit_q.best_len) begin
                    bit_d.best_len = 7'(code) - 7'(bit_q.run_on ? bit_q.run_lo : code) + 7'd1;
                    bit_d.best_lo  = bit_q.run_on ? bit_q.run_lo : code;
                    bit_d.best_hi  = code;
                  end
                end else begin
                  bit_d.run_on = 1'b0;
                end
              end
              SwLateA, SwEarlyA: begin
                // visible edge at the shifted strobe: first failing step
                if (bit_q.part_track == TrkPass) begin
                  if (!pass) begin
                    bit_d.part_track = TrkDone;
                    bit_d.shift      = sat_add(result_index[5:0], part_start);
                    if (result_index == '0) bit_d.part_error = 1'b1;
                  end else if ((q.sweep == SwLateA && 7'(bit_q.best_lo) <= result_index + 7'(part_start)) ||
                               (q.sweep == SwEarlyA &&
                                7'(bit_q.best_hi) + result_index + 7'(part_start) >= 7'd63)) begin
                    bit_d.part_track = TrkDone;
                    bit_d.part_error = 1'b1;
                  end
                end
              end
              SwLateB, SwEarlyB: begin
                // hidden edge at the shifted strobe: first passing step
                if (bit_q.part_track == TrkWait && pass) begin
                  bit_d.part_track = TrkDone;
                  bit_d.found      = result_index[5:0];
                  if (result_index == '0) bit_d.part_cut = 1'b1;
                end
              end
              SwLateConfirm, SwEarlyConfirm, SwConfirmHi, SwConfirmLo: begin
                if (!pass && result_index >= 7'(ConfirmLen)) bit_d.vconfirm = bit_d.vconfirm & ~(4'd1 << result_index[1:0]);
                else if (!pass)                              bit_d.confirm  = bit_d.confirm & ~(4'd1 << result_index[1:0]);
              end
              default: ;
            endcase
            bits_d[b*BitWidth +: BitWidth] = bit_d;
          end
        end

        // an adaptive sweep stops once every tracked edge is found
        busy_track = 1'b0;
        for (int b = 0; b < Bits; b++) begin
          bit_d = bits_d[b*BitWidth +: BitWidth];
          for (int parity = 0; parity < 2; parity++) begin
            edge_d = edge_of(bit_d, parity);
            if (q.sweep == SwExtLate && (edge_d.late_track == TrkWait ||
                                         edge_d.late_track == TrkPass)) busy_track = 1'b1;
            if (q.sweep == SwExtEarly && (edge_d.early_track == TrkWait ||
                                          edge_d.early_track == TrkPass)) busy_track = 1'b1;
          end
          if ((q.sweep == SwLateA || q.sweep == SwLateB || q.sweep == SwEarlyA || q.sweep == SwEarlyB) &&
              (bit_d.part_track == TrkWait || bit_d.part_track == TrkPass)) busy_track = 1'b1;
        end
        stop_request = !busy_track && (q.sweep == SwExtLate || q.sweep == SwExtEarly || q.sweep == SwLateA ||
                                       q.sweep == SwLateB || q.sweep == SwEarlyA || q.sweep == SwEarlyB);

        if (sweep_finished || (sweep_drained && stop_request)) begin
          unique case (q.sweep)
            SwCoarse:   d.state = StCoarseScan;
            SwExtLate:  d.state = StLateScan;
            SwExtEarly: d.state = StEarlyScan;
            SwMain:     d.state = StDeskewScan;
            SwLateB, SwEarlyB, SwConfirmHi: begin
              // a hidden edge found at the shifted strobe is confirmed; with none, there is nothing to confirm
              for (int b = 0; b < Bits; b++) begin
                bit_q = bits_q[b*BitWidth +: BitWidth];
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if (bit_d.part_track == TrkDone && !bit_d.part_cut && !bit_d.part_error) found_any = 1'b1;
                if (q.sweep == SwConfirmHi && !bit_q.cut_hi) begin
                  bit_d.best_hi = bit_q.best_hi - confirm_shrink(bit_d.confirm);
                end
                bit_d.confirm  = '1;
                bit_d.vconfirm = '1;
                bits_d[b*BitWidth +: BitWidth] = bit_d;
              end
              if (q.sweep == SwLateB && !found_any)       d.state = StPartialLateScan;
              else if (q.sweep == SwEarlyB && !found_any) d.state = StPartialEarlyScan;
              if (q.sweep == SwLateB)       d.sweep = SwLateConfirm;
              else if (q.sweep == SwEarlyB) d.sweep = SwEarlyConfirm;
              else                          d.sweep = SwConfirmLo;
              sweep_start  = 1'b1;
              sweep_length = (q.sweep == SwConfirmHi) ? 7'(ConfirmLen) : 7'(2 * ConfirmLen);
            end
            SwLateConfirm, SwEarlyConfirm: begin
              // Both edges at the shifted strobe move in past a failed probe; the strobe shift is
              // again the smallest over the bits of the sweep.
              for (int b = 0; b < Bits; b++) begin
                bit_q = bits_q[b*BitWidth +: BitWidth];
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if ((q.sweep == SwLateConfirm && bit_q.cut_hi) ||
                    (q.sweep == SwEarlyConfirm && bit_q.cut_lo)) begin
                  bit_d.found = sat_add(bit_q.found, confirm_shrink(bit_d.confirm));
                  if (bit_q.part_track == TrkDone && !bit_q.part_error && !bit_q.part_cut &&
                      shift_less(bit_q.shift, confirm_shrink(bit_d.vconfirm)) < shift_min) begin
                    shift_min = shift_less(bit_q.shift, confirm_shrink(bit_d.vconfirm));
                  end
                end
                bits_d[b*BitWidth +: BitWidth] = bit_d;
              end
              for (int b = 0; b < Bits; b++) begin
                bit_q = bits_q[b*BitWidth +: BitWidth];
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if (((q.sweep == SwLateConfirm && bit_q.cut_hi) ||
                     (q.sweep == SwEarlyConfirm && bit_q.cut_lo)) &&
                    bit_q.part_track == TrkDone && !bit_q.part_error && !bit_q.part_cut) begin
                  bit_d.shift = shift_min;
                  shift_seen  = 1'b1;
                end
                bits_d[b*BitWidth +: BitWidth] = bit_d;
              end
              // The final starve move adds this side's delta, so the delta follows the confirmed
              // shift. The first count can run long by chance passes past a ragged edge.
              if (shift_seen && q.shift_step == 3'd1) begin
                if (q.sweep == SwLateConfirm) d.delta_late  = shift_min - 6'd1;
                else                          d.delta_early = shift_min - 6'd1;
              end
              if (q.sweep == SwLateConfirm) d.state = StPartialLateScan;
              else                          d.state = StPartialEarlyScan;
            end
            SwConfirmLo: begin
              for (int b = 0; b < Bits; b++) begin
                bit_q = bits_q[b*BitWidth +: BitWidth];
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if (!bit_q.cut_lo) bit_d.best_lo = sat_add(bit_q.best_lo, confirm_shrink(bit_d.confirm));
                bits_d[b*BitWidth +: BitWidth] = bit_d;
              end
              d.sweep      = SwLateA;
              sweep_start  = 1'b1;
              sweep_length = 7'(PartialLength);
              if (cut_hi_bits != '0 && q.target_starve != 4'd0) d.state = StSweep;
              else                                              d.state = StPartialLateScan;
            end
            SwLateA, SwEarlyA: begin
              // Strobe shift of one starve code in deskew codes, the smallest any bit saw, because
              // chance passes past a ragged edge can only lengthen a bit's count.
              for (int b = 0; b < Bits; b++) begin
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if (bit_d.part_track == TrkDone && !bit_d.part_error && q.shift_step == 3'd1) begin
                  if (q.sweep == SwLateA && (!d.delta_late_ok || bit_d.shift - 6'd1 < d.delta_late)) begin
                    d.delta_late    = bit_d.shift - 6'd1;
                    d.delta_late_ok = 1'b1;
                  end
                  if (q.sweep == SwEarlyA && (!d.delta_early_ok || bit_d.shift - 6'd1 < d.delta_early)) begin
                    d.delta_early    = bit_d.shift - 6'd1;
                    d.delta_early_ok = 1'b1;
                  end
                end
              end
              // Every bit of the sweep sees the same strobe shift, so each takes the smallest.
              for (int b = 0; b < Bits; b++) begin
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if (bit_d.part_track == TrkDone && !bit_d.part_error && bit_d.shift < shift_min) begin
                  shift_min = bit_d.shift;
                end
              end
              for (int b = 0; b < Bits; b++) begin
                bit_d = bits_d[b*BitWidth +: BitWidth];
                if (bit_d.part_track == TrkDone && !bit_d.part_error) bit_d.shift = shift_min;
                if (bit_d.part_track == TrkPass) bit_d.part_error = 1'b1;
                if (bit_d.part_track != TrkIdle) bit_d.part_track = TrkWait;
                bits_d[b*BitWidth +: BitWidth] = bit_d;
              end
              if (q.sweep == SwLateA) d.sweep = SwLateB;
              else                    d.sweep = SwEarlyB;
              sweep_start  = 1'b1;
              sweep_length = 7'(PartialLength);
            end
            default:    d.state = StFail;
          endcase
        end
      end

      // ------------------------------------------------------------------
      // Coarse centring
      // ------------------------------------------------------------------

      StCoarseScan: begin
        for (int b = 0; b < Bits; b++) begin
          bit_q        = bits_q[b*BitWidth +: BitWidth];
          bit_d        = bits_d[b*BitWidth +: BitWidth];
          bit_d.extend = 1'b0;
          if (mask_runs(bit_q.even_mask) > 2'd1 || mask_runs(bit_q.odd_mask) > 2'd1) d.split = 1'b1;
          for (int parity = 0; parity < 2; parity++) begin
            edge_d          = edge_of(bit_d, parity);
            edge_d.late_in  = '0;
            edge_d.late_out = '0;
            mask = (parity != 0) ? bit_q.odd_mask : bit_q.even_mask;
            if (mask[15]) begin
              edge_d.late_track = TrkPass;
            end else if (bit_q.even_mask == '0 && bit_q.odd_mask == '0) begin
              edge_d.late_track = TrkWait;
            end else begin
              edge_d.late_track = TrkIdle;
            end
            if (edge_d.late_track != TrkIdle) bit_d.extend = 1'b1;
            if (parity != 0) bit_d.odd_edges  = edge_d;
            else             bit_d.even_edges = edge_d;
          end
          if (bit_d.extend) extend_any = 1'b1;
          bits_d[b*BitWidth +: BitWidth] = bit_d;
        end
        d.sweep      = SwExtLate;
        sweep_start  = 1'b1;
        sweep_length = 7'd32;
        if (extend_any) d.state = StSweep;
        else            d.state = StLateScan;
      end

      StLateScan: begin
        for (int b = 0; b < Bits; b++) begin
          bit_q        = bits_q[b*BitWidth +: BitWidth];
          bit_d        = bits_d[b*BitWidth +: BitWidth];
          bit_d.extend = 1'b0;
          for (int parity = 0; parity < 2; parity++) begin
            edge_q           = edge_of(bit_q, parity);
            edge_d           = edge_of(bit_d, parity);
            edge_d.early_in  = '0;
            edge_d.early_out = '0;
            if (edge_q.late_track == TrkPass) begin
              d.error = ErrCoarseEdge;
              d.state = StFail;
            end
            mask = (parity != 0) ? bit_q.odd_mask : bit_q.even_mask;
            if (mask[0]) begin
              edge_d.early_track = TrkPass;
            end else if (edge_q.late_track == TrkWait) begin
              edge_d.early_track = TrkWait;
            end else begin
              edge_d.early_track = TrkIdle;
            end
            if (edge_d.early_track != TrkIdle) bit_d.extend = 1'b1;
            if (parity != 0) bit_d.odd_edges  = edge_d;
            else             bit_d.even_edges = edge_d;
          end
          if (bit_d.extend) extend_any = 1'b1;
          bits_d[b*BitWidth +: BitWidth] = bit_d;
        end
        d.sweep      = SwExtEarly;
        sweep_start  = 1'b1;
        sweep_length = 7'd31;
        if (d.error == ErrNone && extend_any) d.state = StSweep;
        else if (d.error == ErrNone)          d.state = StCoarseSet;
      end

      StEarlyScan: begin
        d.state = StCoarseSet;
        for (int b = 0; b < Bits; b++) begin
          bit_q = bits_q[b*BitWidth +: BitWidth];
          for (int parity = 0; parity < 2; parity++) begin
            edge_q = edge_of(bit_q, parity);
            if (edge_q.early_track == TrkWait || edge_q.early_track == TrkPass) begin
              d.error = ErrCoarseEdge;
              d.state = StFail;
            end
          end
        end
      end

      StCoarseSet: begin
        d.target_starve = (starve_calc < 0) ? 4'd0 : (starve_calc > 15) ? 4'd15 : starve_calc[3:0];
        d.target_dcd    = (dcd_calc < 0) ? 3'd0 : (dcd_calc > 7) ? 3'd7 : dcd_calc[2:0];
        for (int b = 0; b < Bits; b++) begin
          bit_d          = bits_d[b*BitWidth +: BitWidth];
          bit_d.run_on   = 1'b0;
          bit_d.runs     = '0;
          bit_d.best_len = '0;
          bit_d.best_lo  = '0;
          bit_d.best_hi  = '0;
          bits_d[b*BitWidth +: BitWidth] = bit_d;
        end
        d.step          = StepDeskew;
        d.step_cycles   = '0;
        d.sweep         = SwMain;
        sweep_start     = 1'b1;
        sweep_length    = 7'd64;
        d.state         = StSweep;
      end

      // ------------------------------------------------------------------
      // Deskew
      // ------------------------------------------------------------------

      StDeskewScan: begin
        for (int b = 0; b < Bits; b++) begin
          bit_q            = bits_q[b*BitWidth +: BitWidth];
          bit_d            = bits_d[b*BitWidth +: BitWidth];
          bit_d.part_error = 1'b0;
          bit_d.part_cut   = 1'b0;
          bit_d.cut_lo     = bit_q.best_len != '0 && bit_q.best_lo == 6'd0;
          bit_d.cut_hi     = bit_q.best_len != '0 && bit_q.best_hi == 6'd63;
          bit_d.part_track = bit_d.cut_hi ? TrkPass : TrkIdle;
          bit_d.unresolved = (q.target_starve == 4'd0) && bit_d.cut_hi;
          bit_d.confirm    = '1;
          if (bit_q.runs > 2'd1)              d.split  = 1'b1;
          if (bit_d.cut_lo && bit_d.cut_hi)   wide_any = 1'b1;
          if (bit_q.best_len == '0)           none_any = 1'b1;
          bits_d[b*BitWidth +: BitWidth] = bit_d;
        end
        if (wide_any) d.error = ErrDeskewWide;
        if (none_any) d.error = ErrDeskewNone;
        d.shift_step     = 3'd1;
        d.probe_starve   = q.target_starve - 4'd1;
        d.delta_late_ok  = 1'b0;
        d.delta_early_ok = 1'b0;

        d.sweep      = SwConfirmHi;
        sweep_start  = 1'b1;
        sweep_length = 7'(ConfirmLen);
        if (d.error != ErrNone) d.state = StFail;
        else                    d.state = StSweep;
      end

      // A window still cut at the strobe one starve code away is left to the width of a whole
      // window. Only when no window of the byte is whole, as at fast where a window spans most of
      // the deskew range, is the side swept once more StarveShift codes away.
      StPartialLateScan, StPartialEarlyScan: begin
        logic [Bits-1:0] cut_side, open_side;
        logic            late_side, whole_any;
        late_side = (q.state == StPartialLateScan);
        cut_side  = late_side ? cut_hi_bits : cut_lo_bits;
        open_side = '0;
        for (int b = 0; b < Bits; b++) begin
          bit_q = bits_q[b*BitWidth +: BitWidth];
          if (cut_side[b] && (bit_q.part_error || bit_q.part_track != TrkDone || bit_q.part_cut)) begin
            open_side[b] = 1'b1;
          end
        end
        whole_any = ((~cut_hi_bits & ~cut_lo_bits) != '0) || ((cut_side & ~open_side) != '0) ||
                    (!late_side && (cut_hi_bits & ~unresolved_bits) != '0);

        sweep_start = 1'b1;
        if (open_side != '0 && !whole_any && q.shift_step != 3'(StarveShift) &&
            ((late_side && q.target_starve >= 4'(StarveShift)) ||
             (!late_side && 5'(q.target_starve) + 5'(StarveShift) <= 5'd15))) begin
          d.shift_step   = 3'(StarveShift);
          d.probe_starve = late_side ? q.target_starve - 4'(d.shift_step) : q.target_starve + 4'(d.shift_step);
          for (int b = 0; b < Bits; b++) begin
            bit_d            = bits_d[b*BitWidth +: BitWidth];
            bit_d.part_cut   = 1'b0;
            bit_d.part_error = 1'b0;
            bit_d.part_track = open_side[b] ? TrkPass : TrkIdle;
            bits_d[b*BitWidth +: BitWidth] = bit_d;
          end
          if (late_side) d.sweep = SwLateA;
          else           d.sweep = SwEarlyA;
          sweep_length = 7'(PartialLength);
          d.state      = StSweep;
        end else if (late_side) begin
          d.shift_step   = 3'd1;
          d.probe_starve = q.target_starve + 4'd1;
          for (int b = 0; b < Bits; b++) begin
            bit_d            = bits_d[b*BitWidth +: BitWidth];
            bit_d.unresolved = unresolved_bits[b] | open_side[b] | (cut_lo_bits[b] && q.target_starve == 4'd15);
            bit_d.part_cut   = 1'b0;
            bit_d.part_error = 1'b0;
            bit_d.part_track = cut_lo_bits[b] ? TrkPass : TrkIdle;
            bits_d[b*BitWidth +: BitWidth] = bit_d;
          end
          d.sweep      = SwEarlyA;
          sweep_length = 7'(PartialLength);
          if (cut_lo_bits != '0 && q.target_starve == 4'd15) d.state = StPartialEarlyScan;
          else if (cut_lo_bits != '0)                        d.state = StSweep;
          else                                               d.state = StPartialEarlyScan;
        end else begin
          for (int b = 0; b < Bits; b++) begin
            bit_d            = bits_d[b*BitWidth +: BitWidth];
            bit_d.unresolved = unresolved_bits[b] | open_side[b];
            bits_d[b*BitWidth +: BitWidth] = bit_d;
          end
          d.state = StFinal;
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
        fits_late    = q.delta_late_ok && q.target_starve != 4'd0;
        fits_early   = q.delta_early_ok && q.target_starve != 4'd15;
        spread_late  = '0;
        spread_early = '0;
        for (int b = 0; b < Bits; b++) begin
          if (final_code[b] < 0 || final_code[b] > 63) fits = 1'b0;
          if (off_centre(final_code[b]) > spread) spread = off_centre(final_code[b]);
          moved = final_code[b] - $signed({3'd0, q.delta_late});
          if (moved < 0 || moved > 63) fits_late = 1'b0;
          if (off_centre(moved) > spread_late) spread_late = off_centre(moved);
          moved = final_code[b] + $signed({3'd0, q.delta_early});
          if (moved < 0 || moved > 63) fits_early = 1'b0;
          if (off_centre(moved) > spread_early) spread_early = off_centre(moved);
        end
        d.starve = q.target_starve;
        d.dcd    = q.target_dcd;
        use_late  = fits_late && (!fits || spread_late + 7'd4 <= spread) &&
                    (!fits_early || spread_late <= spread_early);
        use_early = !use_late && fits_early && (!fits || spread_early + 7'd4 <= spread);

        d.state = StDone;
        if (!width_found) begin
          d.error = ErrDeskewShift;
          d.state = StFail;
        end else if (use_late) begin
          d.starve = q.target_starve - 4'd1;
        end else if (use_early) begin
          d.starve = q.target_starve + 4'd1;
        end else if (!fits) begin
          d.error = ErrDeskewRange;
          d.state = StFail;
        end
        for (int b = 0; b < Bits; b++) begin
          bit_d = bits_d[b*BitWidth +: BitWidth];
          if (width_found && use_late)       bit_d.deskew = 6'(final_code[b] - $signed({3'd0, q.delta_late}));
          else if (width_found && use_early) bit_d.deskew = 6'(final_code[b] + $signed({3'd0, q.delta_early}));
          else                               bit_d.deskew = final_code[b][5:0];
          bits_d[b*BitWidth +: BitWidth] = bit_d;
        end
        if (d.state == StDone) d.done = 1'b1;
      end

      default: d.state = StFail;
    endcase

    // time-out of the step in progress
    if (step_over && d.state != StDone && d.state != StFail && q.state != StIdle &&
        q.state != StDone && q.state != StFail) begin
      unique case (q.step)
        StepGate:   d.error = ErrGateTimeout;
        StepCoarse: d.error = ErrCoarseTimeout;
        default:    d.error = ErrDeskewTimeout;
      endcase
      d.state = StFail;
    end

    // failure leaves the byte at mid codes with the gate closed
    if (d.state == StFail && q.state != StFail) begin
      d.done   = 1'b1;
      d.fail   = 1'b1;
      d.wide   = 1'b0;
      d.starve = StarveMid;
      d.dcd    = DcdMid;
      for (int b = 0; b < Bits; b++) begin
        bit_d        = bits_d[b*BitWidth +: BitWidth];
        bit_d.deskew = DeskewMid;
        bits_d[b*BitWidth +: BitWidth] = bit_d;
      end
    end
  end

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      q      <= regs_reset();
      bits_q <= {Bits{bit_reset()}};
    end else begin
      q      <= d;
      bits_q <= bits_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign wide_o        = q.wide;
  assign gate_slot_o   = q.gate_slot;
  assign starve_o      = q.starve;
  assign dcd_o         = q.dcd;
  assign deskew_o      = deskew_codes;
  assign busy_o        = (q.state != StIdle) && (q.state != StDone) && (q.state != StFail);
  assign done_o        = q.done;
  assign fail_o        = q.fail;
  assign step_o        = q.step;
  assign error_o       = q.error;
  assign split_o       = q.split;
  assign word_clocks_o = q.clocks;

endmodule
