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
  logic [8:0]            width_late_q, width_late_d, width_early_q, width_early_d;
  logic [8:0]            edge_late_q, edge_late_d, edge_early_q, edge_early_d;
  logic                  width_found_q, width_found_d;
  logic [Bits-1:0][6:0]  off_late_q, off_late_d, off_early_q, off_early_d;
  logic [Bits-1:0]       fit_q, fit_d, fit_late_q, fit_late_d, fit_early_q, fit_early_d;
  logic [6:0]            spread_late_q, spread_late_d, spread_early_q, spread_early_d;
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
  // partial sweep is placed from its visible edge and the width of a resolved window. The deskew
  // step grows along the range, so a width in codes holds only near the codes it was measured on.
  // A window cut at code 63 takes the resolved window with the latest low edge, and one cut at
  // code 0 the resolved window with the earliest high edge.
  function automatic logic later(input logic a_ok, input logic signed [8:0] a,
                                 input logic b_ok, input logic signed [8:0] b);
    return b_ok && (!a_ok || b > a);
  endfunction

  function automatic logic earlier(input logic a_ok, input logic signed [8:0] a,
                                   input logic b_ok, input logic signed [8:0] b);
    return b_ok && (!a_ok || b < a);
  endfunction

  // A whole window lends its width in preference to one resolved by a partial sweep, whose carried
  // edge adds the shift's error to the width.
  logic [Bits-1:0] lender;
  assign lender = (~cut_lo_i & ~cut_hi_i) != '0 ? ~cut_lo_i & ~cut_hi_i : ~unresolved_i;

  always_comb begin
    logic              ok4 [4], ok2 [2], take;
    logic signed [8:0] low4 [4], low2 [2], high4 [4], high2 [2];
    logic [8:0]        late4 [4], late2 [2], early4 [4], early2 [2], width [Bits];
    for (int b = 0; b < Bits; b++) width[b] = high_q[b] - low_q[b];

    // window cut at code 63
    for (int i = 0; i < 4; i++) begin
      ok4[i]   = lender[2*i] || lender[2*i+1];
      take     = later(lender[2*i], $signed(low_q[2*i]), lender[2*i+1], $signed(low_q[2*i+1]));
      low4[i]  = take ? $signed(low_q[2*i+1]) : $signed(low_q[2*i]);
      late4[i] = take ? width[2*i+1] : width[2*i];
    end
    for (int i = 0; i < 2; i++) begin
      ok2[i]   = ok4[2*i] || ok4[2*i+1];
      take     = later(ok4[2*i], low4[2*i], ok4[2*i+1], low4[2*i+1]);
      low2[i]  = take ? low4[2*i+1] : low4[2*i];
      late2[i] = take ? late4[2*i+1] : late4[2*i];
    end
    take         = later(ok2[0], low2[0], ok2[1], low2[1]);
    width_late_d = take ? late2[1] : late2[0];
    edge_late_d  = take ? low2[1] : low2[0];

    // window cut at code 0
    for (int i = 0; i < 4; i++) begin
      take      = earlier(lender[2*i], $signed(high_q[2*i]), lender[2*i+1], $signed(high_q[2*i+1]));
      high4[i]  = take ? $signed(high_q[2*i+1]) : $signed(high_q[2*i]);
      early4[i] = take ? width[2*i+1] : width[2*i];
    end
    for (int i = 0; i < 2; i++) begin
      take      = earlier(ok4[2*i], high4[2*i], ok4[2*i+1], high4[2*i+1]);
      high2[i]  = take ? high4[2*i+1] : high4[2*i];
      early2[i] = take ? early4[2*i+1] : early4[2*i];
    end
    take          = earlier(ok2[0], high2[0], ok2[1], high2[1]);
    width_early_d = take ? early2[1] : early2[0];
    edge_early_d  = take ? high2[1] : high2[0];

    width_found_d = ok2[0] || ok2[1];
  end

  // Deskew code of each bit, from twice the window centre. The step grows along the range, so a
  // whole window's centre in codes lies early of its centre in time, and a hidden edge carried N
  // codes by a shift puts the centre late. The two cancel where N is a quarter of the window's
  // width, so a window cut at code 63 and carried further rounds a half code down. The shift is
  // the smallest the bits measured, so a low edge carried back by it lies late, and every window
  // cut at code 0 rounds down too, as does every window placed by another's width, whose width in
  // codes comes from codes of a smaller step. Every other window rounds a half code up.
  always_comb begin
    logic signed [8:0] twice, carry, width;
    for (int b = 0; b < Bits; b++) begin
      if (unresolved_i[b] && cut_hi_i[b]) begin
        twice = 9'sd2 * $signed(low_q[b]) + $signed(width_late_q);
        carry = $signed(low_q[b]) - $signed(edge_late_q);
        width = $signed(width_late_q);
      end else if (unresolved_i[b]) begin
        twice = 9'sd2 * $signed(high_q[b]) - $signed(width_early_q);
        carry = $signed(edge_early_q) - $signed(high_q[b]);
        width = $signed(width_early_q);
      end else begin
        twice = $signed(low_q[b]) + $signed(high_q[b]);
        carry = $signed({3'd0, shift_i[b*6 +: 6]}) - 9'sd1;
        width = $signed(high_q[b]) - $signed(low_q[b]);
      end
      if (unresolved_i[b] || cut_lo_i[b] || (cut_hi_i[b] && 11'sd4 * 11'(carry) > 11'(width)))
        code_d[b] = 9'(twice >>> 1);
      else                                                                code_d[b] = 9'((twice + 9'sd1) >>> 1);
    end
  end

  // ----------------------------------------------------------------------
  // Starve move
  // ----------------------------------------------------------------------

  // Each code's fit at the trained starve code, and its fit and distance from mid one code either side
  always_comb begin
    logic signed [8:0] code, moved;
    for (int b = 0; b < Bits; b++) begin
      code            = $signed(code_q[b]);
      fit_d[b]        = code >= 0 && code <= 63;
      moved           = code - $signed({3'd0, delta_late_i});
      fit_late_d[b]   = moved >= 0 && moved <= 63;
      off_late_d[b]   = off_centre(moved);
      moved           = code + $signed({3'd0, delta_early_i});
      fit_early_d[b]  = moved >= 0 && moved <= 63;
      off_early_d[b]  = off_centre(moved);
    end
  end

  assign spread_late_d  = largest(off_late_q);
  assign spread_early_d = largest(off_early_q);
  assign fits_d         = &fit_q;
  assign fits_late_d    = &fit_late_q && delta_late_ok_i && target_starve_i != 4'd0;
  assign fits_early_d   = &fit_early_q && delta_early_ok_i && target_starve_i != 4'd15;

  // A byte whose centres do not fit the deskew range at the trained starve code moves that code by
  // the strobe shift its partial sweep measured there. A byte that fits stays, because the shift is
  // a whole number of codes and would carry its error into every bit.
  assign use_late_d  = fits_late_q && !fits_q && (!fits_early_q || spread_late_q <= spread_early_q);
  assign use_early_d = !use_late_d && fits_early_q && !fits_q;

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
      width_late_q   <= '0;
      width_early_q  <= '0;
      edge_late_q    <= '0;
      edge_early_q   <= '0;
      width_found_q  <= 1'b0;
      code_q         <= '0;
      off_late_q     <= '0;
      off_early_q    <= '0;
      fit_q          <= '0;
      fit_late_q     <= '0;
      fit_early_q    <= '0;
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
        width_late_q  <= width_late_d;
        width_early_q <= width_early_d;
        edge_late_q   <= edge_late_d;
        edge_early_q  <= edge_early_d;
        width_found_q <= width_found_d;
      end
      if (state_q == FnCentre) code_q <= code_d;
      if (state_q == FnSpread) begin
        off_late_q  <= off_late_d;
        off_early_q <= off_early_d;
        fit_q       <= fit_d;
        fit_late_q  <= fit_late_d;
        fit_early_q <= fit_early_d;
      end
      if (state_q == FnReduce) begin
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
