// ------------------------------------------------------------------------
// rd_train_final.sv: final code choice of read training
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_train_final
  import rd_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,

  // windows from the deskew step
  input  logic [3:0]           target_starve_i,
  input  logic [Bits*6-1:0]    best_lo_i,
  input  logic [Bits*6-1:0]    best_hi_i,
  input  logic [Bits*6-1:0]    found_i,
  input  logic [Bits*6-1:0]    shift_i,
  input  logic [Bits-1:0]      cut_lo_i,
  input  logic [Bits-1:0]      cut_hi_i,
  input  logic [Bits-1:0]      unresolved_i,
  input  logic [5:0]           delta_late_i,
  input  logic [5:0]           delta_early_i,
  input  logic                 delta_late_ok_i,
  input  logic                 delta_early_ok_i,

  // codes
  output logic [3:0]           starve_o,
  output logic [Bits*6-1:0]    deskew_o,

  // result
  output logic                 done_o,
  output logic                 fail_o,
  output train_error_e         error_o
);

  typedef enum logic [2:0] {
    FnIdle, FnEdges, FnWidth, FnCentre, FnSpread, FnReduce, FnChoose, FnDone
  } final_state_e;

  final_state_e  state_q, state_d;
  train_error_e  error_q, error_d;
  logic          fail_q, fail_d;

  logic [Bits-1:0][8:0]  low_q, low_d, high_q, high_d, code_q, code_d;
  logic [8:0]            width_q, width_d;
  logic                  width_found_q, width_found_d;
  logic [Bits-1:0][6:0]  off_q, off_d, off_late_q, off_late_d, off_early_q, off_early_d;
  logic [Bits-1:0]       fit_q, fit_d, fit_late_q, fit_late_d, fit_early_q, fit_early_d;
  logic [6:0]            spread_q, spread_d, spread_late_q, spread_late_d, spread_early_q, spread_early_d;
  logic                  fits_q, fits_d, fits_late_q, fits_late_d, fits_early_q, fits_early_d;
  logic                  use_late_q, use_late_d, use_early_q, use_early_d;

  function automatic logic [6:0] off_centre(input logic signed [8:0] code);
    logic signed [8:0] diff;
    diff = code - 9'sd31;
    return (diff < 0) ? 7'(-diff) : 7'(diff);
  endfunction

  function automatic logic [6:0] larger(input logic [6:0] a, input logic [6:0] b);
    return (b > a) ? b : a;
  endfunction

  function automatic logic [6:0] largest(input logic [Bits-1:0][6:0] value);
    return larger(larger(larger(value[0], value[1]), larger(value[2], value[3])),
                  larger(larger(value[4], value[5]), larger(value[6], value[7])));
  endfunction

  // ----------------------------------------------------------------------
  // Window edges
  // ----------------------------------------------------------------------

  // hidden edge from the partial sweep: its own edge there, moved by the strobe's shift
  always_comb begin
    for (int b = 0; b < Bits; b++) begin
      low_d[b]  = {3'd0, best_lo_i[b*6 +: 6]};
      high_d[b] = {3'd0, best_hi_i[b*6 +: 6]};
      if (cut_hi_i[b]) begin
        high_d[b] = 9'(9'sd62 - $signed({3'd0, found_i[b*6 +: 6]}) + $signed({3'd0, shift_i[b*6 +: 6]}));
      end
      if (cut_lo_i[b]) begin
        low_d[b] = 9'($signed({3'd0, found_i[b*6 +: 6]}) - $signed({3'd0, shift_i[b*6 +: 6]}) + 9'sd1);
      end
    end
  end

  // Every bit's window has the same width at one strobe setting, so a window still cut after the
  // partial sweep is placed from its visible edge and the whole window of the lowest resolved bit.
  always_comb begin
    logic [8:0] width4 [4];
    logic [8:0] width2 [2];
    logic [3:0] found4;
    logic [1:0] found2;
    for (int i = 0; i < 4; i++) begin
      found4[i] = !unresolved_i[2*i] || !unresolved_i[2*i+1];
      width4[i] = !unresolved_i[2*i] ? high_q[2*i] - low_q[2*i] : high_q[2*i+1] - low_q[2*i+1];
    end
    for (int i = 0; i < 2; i++) begin
      found2[i] = found4[2*i] || found4[2*i+1];
      width2[i] = found4[2*i] ? width4[2*i] : width4[2*i+1];
    end
    width_found_d = found2[0] || found2[1];
    width_d       = found2[0] ? width2[0] : width2[1];
  end

  // deskew code of each bit, from twice the window centre
  always_comb begin
    logic signed [8:0] twice;
    for (int b = 0; b < Bits; b++) begin
      if (unresolved_i[b] && cut_hi_i[b])  twice = 9'sd2 * $signed(low_q[b]) + $signed(width_q);
      else if (unresolved_i[b])            twice = 9'sd2 * $signed(high_q[b]) - $signed(width_q);
      else                                 twice = $signed(low_q[b]) + $signed(high_q[b]);
      code_d[b] = 9'((twice + 9'sd1) >>> 1);
    end
  end

  // ----------------------------------------------------------------------
  // Starve move
  // ----------------------------------------------------------------------

  // Each code's distance from mid and its fit, at the trained starve code and one code either side.
  always_comb begin
    logic signed [8:0] code, moved;
    for (int b = 0; b < Bits; b++) begin
      code            = $signed(code_q[b]);
      fit_d[b]        = code >= 0 && code <= 63;
      off_d[b]        = off_centre(code);
      moved           = code - $signed({3'd0, delta_late_i});
      fit_late_d[b]   = moved >= 0 && moved <= 63;
      off_late_d[b]   = off_centre(moved);
      moved           = code + $signed({3'd0, delta_early_i});
      fit_early_d[b]  = moved >= 0 && moved <= 63;
      off_early_d[b]  = off_centre(moved);
    end
  end

  assign spread_d       = largest(off_q);
  assign spread_late_d  = largest(off_late_q);
  assign spread_early_d = largest(off_early_q);
  assign fits_d         = &fit_q;
  assign fits_late_d    = &fit_late_q && delta_late_ok_i && target_starve_i != 4'd0;
  assign fits_early_d   = &fit_early_q && delta_early_ok_i && target_starve_i != 4'd15;

  // A byte whose centres do not fit the deskew range at the trained starve code, or sit four
  // codes further from mid than they would one starve code over, moves that code by the strobe
  // shift its partial sweep measured there.
  assign use_late_d  = fits_late_q && (!fits_q || spread_late_q + 7'd4 <= spread_q) &&
                       (!fits_early_q || spread_late_q <= spread_early_q);
  assign use_early_d = !use_late_d && fits_early_q && (!fits_q || spread_early_q + 7'd4 <= spread_q);

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  always_comb begin
    state_d = state_q;
    error_d = error_q;
    fail_d  = fail_q;

    unique case (state_q)
      FnIdle, FnDone: ;
      FnEdges:  state_d = FnWidth;
      FnWidth:  state_d = FnCentre;
      FnCentre: state_d = FnSpread;
      FnSpread: state_d = FnReduce;
      FnReduce: state_d = FnChoose;
      FnChoose: begin
        state_d = FnDone;
        if (!width_found_q) begin
          error_d = ErrDeskewShift;
          fail_d  = 1'b1;
        end else if (!use_late_d && !use_early_d && !fits_q) begin
          error_d = ErrDeskewRange;
          fail_d  = 1'b1;
        end
      end
      default: state_d = FnIdle;
    endcase

    if (fail_d) state_d = FnIdle;

    if (start_i) begin
      state_d = FnEdges;
      error_d = ErrNone;
      fail_d  = 1'b0;
    end else if (abort_i) begin
      state_d = FnIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= FnIdle;
      error_q        <= ErrNone;
      fail_q         <= 1'b0;
      low_q          <= '0;
      high_q         <= '0;
      width_q        <= '0;
      width_found_q  <= 1'b0;
      code_q         <= '0;
      off_q          <= '0;
      off_late_q     <= '0;
      off_early_q    <= '0;
      fit_q          <= '0;
      fit_late_q     <= '0;
      fit_early_q    <= '0;
      spread_q       <= '0;
      spread_late_q  <= '0;
      spread_early_q <= '0;
      fits_q         <= 1'b0;
      fits_late_q    <= 1'b0;
      fits_early_q   <= 1'b0;
      use_late_q     <= 1'b0;
      use_early_q    <= 1'b0;
    end else begin
      state_q <= state_d;
      error_q <= error_d;
      fail_q  <= fail_d;
      if (state_q == FnEdges) begin
        low_q  <= low_d;
        high_q <= high_d;
      end
      if (state_q == FnWidth) begin
        width_q       <= width_d;
        width_found_q <= width_found_d;
      end
      if (state_q == FnCentre) code_q <= code_d;
      if (state_q == FnSpread) begin
        off_q       <= off_d;
        off_late_q  <= off_late_d;
        off_early_q <= off_early_d;
        fit_q       <= fit_d;
        fit_late_q  <= fit_late_d;
        fit_early_q <= fit_early_d;
      end
      if (state_q == FnReduce) begin
        spread_q       <= spread_d;
        spread_late_q  <= spread_late_d;
        spread_early_q <= spread_early_d;
        fits_q         <= fits_d;
        fits_late_q    <= fits_late_d;
        fits_early_q   <= fits_early_d;
      end
      if (state_q == FnChoose) begin
        use_late_q  <= use_late_d;
        use_early_q <= use_early_d;
      end
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  always_comb begin
    logic [8:0] code;
    starve_o = target_starve_i;
    if (use_late_q)       starve_o = target_starve_i - 4'd1;
    else if (use_early_q) starve_o = target_starve_i + 4'd1;
    for (int b = 0; b < Bits; b++) begin
      code = code_q[b];
      if (use_late_q)       deskew_o[b*6 +: 6] = 6'(code - 9'(delta_late_i));
      else if (use_early_q) deskew_o[b*6 +: 6] = 6'(code + 9'(delta_early_i));
      else                  deskew_o[b*6 +: 6] = code[5:0];
    end
  end

  assign done_o  = state_q == FnDone;
  assign fail_o  = fail_q;
  assign error_o = error_q;

endmodule
