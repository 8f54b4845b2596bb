// ------------------------------------------------------------------------
// rd_train_coarse.sv: coarse centring step of read training
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_train_coarse
  import rd_pkg::*;
#(
  parameter int unsigned DcdGain = 24    // dcd codes per v unit, in 1/16
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,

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

  // result
  output logic [3:0]           target_starve_o,
  output logic [2:0]           target_dcd_o,
  output logic [1:0]           target_dsk_step_o,
  output logic                 split_o,
  output logic                 done_o,
  output logic                 fail_o,
  output train_error_e         error_o
);

  typedef enum logic [3:0] {
    CsIdle, CsSweep, CsScan, CsLateScan, CsEarlyScan, CsCentre, CsSum, CsReduce, CsScale, CsSet,
    CsDone
  } coarse_state_e;

  typedef enum logic [1:0] {
    SwCoarse, SwExtLate, SwExtEarly
  } coarse_sweep_e;

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  coarse_state_e  state_q, state_d;
  coarse_sweep_e  sweep_q, sweep_d;
  train_error_e   error_q, error_d;
  logic           fail_q, fail_d, split_q, split_d;
  logic           start_q, start_d;
  logic [6:0]     length_q, length_d;
  logic [3:0]     target_starve_q, target_starve_d;
  logic [2:0]     target_dcd_q, target_dcd_d;
  logic [1:0]     target_dsk_step_q, target_dsk_step_d;

  // per bit, and per bit and parity at 2 * bit + parity (even 0, odd 1)
  logic [Bits-1:0][15:0]      even_mask_q, even_mask_d, odd_mask_q, odd_mask_d;
  logic [2*Bits-1:0][1:0]     late_track_q, late_track_d, early_track_q, early_track_d;
  logic [2*Bits-1:0][5:0]     late_in_q, late_in_d, late_out_q, late_out_d;
  logic [2*Bits-1:0][5:0]     early_in_q, early_in_d, early_out_q, early_out_d;
  logic [Bits-1:0]            extend_q, extend_d;

  // Coarse windows in v = 4 * starve + (32 - deskew), in deskew codes, with a starve code taken
  // as four deskew codes; centre2 is twice a centre and centre4 four times a bit's centre.
  logic [2*Bits-1:0][10:0]    centre2_q, centre2_d;
  logic [Bits-1:0][11:0]      centre4_q, centre4_d, duty_q, duty_d;
  logic [11:0]                centre_min_q, centre_min_d, centre_max_q, centre_max_d;
  logic [12:0]                duty_sum_q, duty_sum_d, centre_sum_q, centre_sum_d;
  logic [17:0]                duty_scaled_q, duty_scaled_d;

  // window widths in the same units, each parity, each bit's narrower one and the byte's narrowest
  logic [2*Bits-1:0][9:0]     width2_q, width2_d;
  logic [Bits-1:0][9:0]       width_bit_q, width_bit_d;
  logic [9:0]                 width_min_q, width_min_d;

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

  function automatic logic [5:0] sat_code(input logic signed [8:0] code);
    if (code < 0)        return 6'd0;
    else if (code > 63)  return 6'd63;
    else                 return code[5:0];
  endfunction

  function automatic logic signed [11:0] smaller(input logic signed [11:0] a, input logic signed [11:0] b);
    return (b < a) ? b : a;
  endfunction

  function automatic logic signed [11:0] larger(input logic signed [11:0] a, input logic signed [11:0] b);
    return (b > a) ? b : a;
  endfunction

  function automatic logic [9:0] narrower(input logic [9:0] a, input logic [9:0] b);
    return (b < a) ? b : a;
  endfunction

  // twice the window centre and the width of one bit and parity
  always_comb begin
    logic [15:0]       mask;
    logic [4:0]        lo, hi;
    logic signed [9:0] v_lo, v_hi;
    for (int b = 0; b < Bits; b++) begin
      for (int p = 0; p < 2; p++) begin
        mask = (p != 0) ? odd_mask_q[b] : even_mask_q[b];
        lo   = first_set(mask);
        hi   = last_set(mask);
        if (mask != '0) begin
          v_lo = mask[0]  ? 10'sd1 - $signed({4'd0, early_out_q[2*b+p]})
                          : $signed({3'd0, lo, 2'd0});
          v_hi = mask[15] ? 10'sd59 + $signed({4'd0, late_out_q[2*b+p]})
                          : $signed({3'd0, hi, 2'd0});
        end else if (late_track_q[2*b+p] == TrkDone) begin
          v_lo = 10'sd60 + $signed({4'd0, late_in_q[2*b+p]});
          v_hi = 10'sd59 + $signed({4'd0, late_out_q[2*b+p]});
        end else begin
          v_lo = 10'sd1 - $signed({4'd0, early_out_q[2*b+p]});
          v_hi = -$signed({4'd0, early_in_q[2*b+p]});
        end
        centre2_d[2*b+p] = 11'(v_lo) + 11'(v_hi);
        width2_d[2*b+p]  = (v_hi > v_lo) ? 10'(v_hi - v_lo) : 10'd0;
      end
    end
  end

  // bit centres and even-odd differences
  always_comb begin
    for (int b = 0; b < Bits; b++) begin
      centre4_d[b] = 12'($signed(centre2_q[2*b])) + 12'($signed(centre2_q[2*b+1]));
      duty_d[b]    = 12'($signed(centre2_q[2*b])) - 12'($signed(centre2_q[2*b+1]));
      width_bit_d[b] = narrower(width2_q[2*b], width2_q[2*b+1]);
    end
  end

  // earliest and latest centre and the duty sum, as trees over the bits
  always_comb begin
    logic signed [11:0] min4 [4];
    logic signed [11:0] max4 [4];
    logic signed [12:0] sum4 [4];
    for (int i = 0; i < 4; i++) begin
      min4[i] = smaller($signed(centre4_q[2*i]), $signed(centre4_q[2*i+1]));
      max4[i] = larger($signed(centre4_q[2*i]), $signed(centre4_q[2*i+1]));
      sum4[i] = 13'($signed(duty_q[2*i])) + 13'($signed(duty_q[2*i+1]));
    end
    centre_min_d = smaller(smaller(min4[0], min4[1]), smaller(min4[2], min4[3]));
    centre_max_d = larger(larger(max4[0], max4[1]), larger(max4[2], max4[3]));
    duty_sum_d   = (sum4[0] + sum4[1]) + (sum4[2] + sum4[3]);
    width_min_d  = narrower(narrower(narrower(width_bit_q[0], width_bit_q[1]), narrower(width_bit_q[2], width_bit_q[3])),
                            narrower(narrower(width_bit_q[4], width_bit_q[5]), narrower(width_bit_q[6], width_bit_q[7])));
  end

  assign centre_sum_d  = 13'($signed(centre_min_q)) + 13'($signed(centre_max_q));
  assign duty_scaled_d = 18'($signed(duty_sum_q)) * $signed(18'(DcdGain));

  // ----------------------------------------------------------------------
  // Probe codes
  // ----------------------------------------------------------------------

  always_comb begin
    logic signed [8:0] index;
    index          = $signed({2'd0, apply_index_i});
    probe_starve_o = apply_index_i[3:0];
    for (int b = 0; b < Bits; b++) begin
      probe_deskew_o[b*6 +: 6] = DeskewMid;
      if (sweep_q == SwExtLate && extend_q[b])  probe_deskew_o[b*6 +: 6] = sat_code(9'sd31 - index);
      if (sweep_q == SwExtEarly && extend_q[b]) probe_deskew_o[b*6 +: 6] = sat_code(9'sd33 + index);
    end
    if (sweep_q == SwExtLate)  probe_starve_o = 4'd15;
    if (sweep_q == SwExtEarly) probe_starve_o = 4'd0;
  end

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  logic running, tracking, sweep_end;

  assign running = state_q == CsSweep && !start_q;

  // an extension sweep stops once every tracked edge is found
  always_comb begin
    tracking = 1'b0;
    for (int b = 0; b < Bits; b++) begin
      for (int p = 0; p < 2; p++) begin
        if (sweep_q == SwExtLate && (late_track_q[2*b+p] == TrkWait ||
                                     late_track_q[2*b+p] == TrkPass)) tracking = 1'b1;
        if (sweep_q == SwExtEarly && (early_track_q[2*b+p] == TrkWait ||
                                      early_track_q[2*b+p] == TrkPass)) tracking = 1'b1;
      end
    end
  end

  assign sweep_stop_o = running && sweep_q != SwCoarse && !tracking;
  assign sweep_end    = running && (finished_i || (drained_i && sweep_stop_o));

  always_comb begin
    logic [5:0]  k;
    logic [15:0] mask;
    logic        pass, extend_any, edge_open;
    logic [3:0] starve_calc;
    logic [2:0] dcd_calc;
    logic signed [12:0] starve_wide;
    logic signed [9:0]  dcd_wide;

    state_d         = state_q;
    sweep_d         = sweep_q;
    error_d         = error_q;
    fail_d          = fail_q;
    split_d         = split_q;
    start_d         = 1'b0;
    length_d        = length_q;
    target_starve_d   = target_starve_q;
    target_dcd_d      = target_dcd_q;
    target_dsk_step_d = target_dsk_step_q;
    even_mask_d     = even_mask_q;
    odd_mask_d      = odd_mask_q;
    late_track_d    = late_track_q;
    late_in_d       = late_in_q;
    late_out_d      = late_out_q;
    early_track_d   = early_track_q;
    early_in_d      = early_in_q;
    early_out_d     = early_out_q;
    extend_d        = extend_q;
    k               = 6'(result_index_i + 7'd1);
    pass            = 1'b0;
    mask            = '0;
    extend_any      = 1'b0;
    edge_open       = 1'b0;

    starve_wide = (13'($signed(centre_sum_q)) + 13'sd16) >>> 5;
    dcd_wide    = 10'sd4 - 10'(($signed(duty_scaled_q) + 18'sd128) >>> 8);
    starve_calc = (starve_wide < 0) ? 4'd0 : (starve_wide > 15) ? 4'd15 : starve_wide[3:0];
    dcd_calc    = (dcd_wide < 0) ? 3'd0 : (dcd_wide > 7) ? 3'd7 : dcd_wide[2:0];

    // results
    if (running && result_valid_i) begin
      for (int b = 0; b < Bits; b++) begin
        unique case (sweep_q)
          SwCoarse: begin
            mask = even_mask_q[b];
            mask[result_index_i[3:0]] = even_pass_i[b];
            even_mask_d[b] = mask;
            mask = odd_mask_q[b];
            mask[result_index_i[3:0]] = odd_pass_i[b];
            odd_mask_d[b] = mask;
          end
          SwExtLate: begin
            for (int p = 0; p < 2; p++) begin
              pass = (p != 0) ? odd_pass_i[b] : even_pass_i[b];
              if (late_track_q[2*b+p] == TrkWait && pass) begin
                late_track_d[2*b+p] = TrkPass;
                late_in_d[2*b+p]    = k;
              end else if (late_track_q[2*b+p] == TrkPass && !pass) begin
                late_track_d[2*b+p] = TrkDone;
                late_out_d[2*b+p]   = k;
              end
            end
          end
          default: begin
            for (int p = 0; p < 2; p++) begin
              pass = (p != 0) ? odd_pass_i[b] : even_pass_i[b];
              if (early_track_q[2*b+p] == TrkWait && pass) begin
                early_track_d[2*b+p] = TrkPass;
                early_in_d[2*b+p]    = k;
              end else if (early_track_q[2*b+p] == TrkPass && !pass) begin
                early_track_d[2*b+p] = TrkDone;
                early_out_d[2*b+p]   = k;
              end
            end
          end
        endcase
      end
    end

    unique case (state_q)
      CsIdle, CsDone: ;

      CsSweep: begin
        if (sweep_end) begin
          unique case (sweep_q)
            SwCoarse:  state_d = CsScan;
            SwExtLate: state_d = CsLateScan;
            default:   state_d = CsEarlyScan;
          endcase
        end
      end

      // late edges beyond starve 15, and bits that pass at no starve code
      CsScan: begin
        for (int b = 0; b < Bits; b++) begin
          extend_d[b] = 1'b0;
          if (mask_runs(even_mask_q[b]) > 2'd1 || mask_runs(odd_mask_q[b]) > 2'd1) split_d = 1'b1;
          for (int p = 0; p < 2; p++) begin
            late_in_d[2*b+p]  = '0;
            late_out_d[2*b+p] = '0;
            mask = (p != 0) ? odd_mask_q[b] : even_mask_q[b];
            if (mask[15]) begin
              late_track_d[2*b+p] = TrkPass;
            end else if (even_mask_q[b] == '0 && odd_mask_q[b] == '0) begin
              late_track_d[2*b+p] = TrkWait;
            end else begin
              late_track_d[2*b+p] = TrkIdle;
            end
            if (late_track_d[2*b+p] != TrkIdle) extend_d[b] = 1'b1;
          end
          if (extend_d[b]) extend_any = 1'b1;
        end
        sweep_d  = SwExtLate;
        length_d = 7'd32;
        start_d  = extend_any;
        if (extend_any) state_d = CsSweep;
        else            state_d = CsLateScan;
      end

      // early edges beyond starve 0
      CsLateScan: begin
        for (int b = 0; b < Bits; b++) begin
          extend_d[b] = 1'b0;
          for (int p = 0; p < 2; p++) begin
            early_in_d[2*b+p]  = '0;
            early_out_d[2*b+p] = '0;
            if (late_track_q[2*b+p] == TrkPass) edge_open = 1'b1;
            mask = (p != 0) ? odd_mask_q[b] : even_mask_q[b];
            if (mask[0]) begin
              early_track_d[2*b+p] = TrkPass;
            end else if (late_track_q[2*b+p] == TrkWait) begin
              early_track_d[2*b+p] = TrkWait;
            end else begin
              early_track_d[2*b+p] = TrkIdle;
            end
            if (early_track_d[2*b+p] != TrkIdle) extend_d[b] = 1'b1;
          end
          if (extend_d[b]) extend_any = 1'b1;
        end
        sweep_d  = SwExtEarly;
        length_d = 7'd31;
        if (edge_open) begin
          error_d = ErrCoarseEdge;
          fail_d  = 1'b1;
        end else if (extend_any) begin
          start_d = 1'b1;
          state_d = CsSweep;
        end else begin
          state_d = CsCentre;
        end
      end

      CsEarlyScan: begin
        for (int b = 0; b < Bits; b++) begin
          for (int p = 0; p < 2; p++) begin
            if (early_track_q[2*b+p] == TrkWait || early_track_q[2*b+p] == TrkPass) edge_open = 1'b1;
          end
        end
        if (edge_open) begin
          error_d = ErrCoarseEdge;
          fail_d  = 1'b1;
        end else begin
          state_d = CsCentre;
        end
      end

      // starve at the midpoint of the earliest and latest bit centres, dcd from even against odd,
      // and the deskew step setting from the narrowest window
      CsCentre: state_d = CsSum;
      CsSum:    state_d = CsReduce;
      CsReduce: state_d = CsScale;
      CsScale:  state_d = CsSet;

      CsSet: begin
        target_starve_d   = starve_calc;
        target_dcd_d      = dcd_calc;
        target_dsk_step_d = dsk_step_pick(width_min_q);
        state_d           = CsDone;
      end

      default: state_d = CsIdle;
    endcase

    if (fail_d) state_d = CsIdle;

    if (start_i) begin
      state_d  = CsSweep;
      sweep_d  = SwCoarse;
      length_d = 7'd16;
      start_d  = 1'b1;
      error_d  = ErrNone;
      fail_d   = 1'b0;
      split_d  = 1'b0;
    end else if (abort_i) begin
      state_d = CsIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= CsIdle;
      sweep_q         <= SwCoarse;
      error_q         <= ErrNone;
      fail_q          <= 1'b0;
      split_q         <= 1'b0;
      start_q         <= 1'b0;
      length_q        <= '0;
      target_starve_q <= StarveMid;
      target_dcd_q    <= DcdMid;
      target_dsk_step_q <= DskStepTop;
      even_mask_q     <= '0;
      odd_mask_q      <= '0;
      late_track_q    <= '0;
      late_in_q       <= '0;
      late_out_q      <= '0;
      early_track_q   <= '0;
      early_in_q      <= '0;
      early_out_q     <= '0;
      extend_q        <= '0;
      centre2_q       <= '0;
      centre4_q       <= '0;
      duty_q          <= '0;
      centre_min_q    <= '0;
      centre_max_q    <= '0;
      duty_sum_q      <= '0;
      centre_sum_q    <= '0;
      duty_scaled_q   <= '0;
      width2_q        <= '0;
      width_bit_q     <= '0;
      width_min_q     <= '0;
    end else begin
      state_q         <= state_d;
      sweep_q         <= sweep_d;
      error_q         <= error_d;
      fail_q          <= fail_d;
      split_q         <= split_d;
      start_q         <= start_d;
      length_q        <= length_d;
      target_starve_q <= target_starve_d;
      target_dcd_q    <= target_dcd_d;
      target_dsk_step_q <= target_dsk_step_d;
      even_mask_q     <= even_mask_d;
      odd_mask_q      <= odd_mask_d;
      late_track_q    <= late_track_d;
      late_in_q       <= late_in_d;
      late_out_q      <= late_out_d;
      early_track_q   <= early_track_d;
      early_in_q      <= early_in_d;
      early_out_q     <= early_out_d;
      extend_q        <= extend_d;
      if (state_q == CsCentre) centre2_q     <= centre2_d;
      if (state_q == CsCentre) width2_q      <= width2_d;
      if (state_q == CsSum)    width_bit_q   <= width_bit_d;
      if (state_q == CsReduce) width_min_q   <= width_min_d;
      if (state_q == CsSum)    centre4_q     <= centre4_d;
      if (state_q == CsSum)    duty_q        <= duty_d;
      if (state_q == CsReduce) centre_min_q  <= centre_min_d;
      if (state_q == CsReduce) centre_max_q  <= centre_max_d;
      if (state_q == CsReduce) duty_sum_q    <= duty_sum_d;
      if (state_q == CsScale)  centre_sum_q  <= centre_sum_d;
      if (state_q == CsScale)  duty_scaled_q <= duty_scaled_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign sweep_start_o   = start_q;
  assign sweep_length_o  = length_q;
  assign sweep_run_o     = running;
  assign target_starve_o   = target_starve_q;
  assign target_dcd_o      = target_dcd_q;
  assign target_dsk_step_o = target_dsk_step_q;
  assign split_o         = split_q;
  assign done_o          = state_q == CsDone;
  assign fail_o          = fail_q;
  assign error_o         = error_q;

endmodule
