// ------------------------------------------------------------------------
// rd_pkg.sv: shared constants and helpers of the read logic
// ------------------------------------------------------------------------
`timescale 1ns/1ps

package rd_pkg;

  // ----------------------------------------------------------------------
  // Byte and burst
  // ----------------------------------------------------------------------

  localparam int unsigned Bits        = 8;
  localparam int unsigned BurstWords  = 2;     // 16-bit words a bit a burst (BL32)
  localparam int unsigned GapMin      = 3;     // idle word clocks between reads that are not seamless

  // PRBS7 seed of bit b, the state after 16 * b steps from 7'h7F
  function automatic logic [6:0] bit_seed(input int b);
    unique case (b)
      0:       return 7'h7F;
      1:       return 7'h0C;
      2:       return 7'h72;
      3:       return 7'h6A;
      4:       return 7'h0E;
      5:       return 7'h5A;
      6:       return 7'h46;
      default: return 7'h73;
    endcase
  endfunction

  // ----------------------------------------------------------------------
  // Code defaults
  // ----------------------------------------------------------------------

  localparam logic [3:0] StarveMid  = 4'd8;
  localparam logic [2:0] DcdMid     = 3'd4;
  localparam logic [5:0] DeskewMid  = 6'd32;
  localparam logic [1:0] DskStepTop = 2'd3;    // the full step, as the coarse step counts in it

  // ----------------------------------------------------------------------
  // Deskew step setting
  // ----------------------------------------------------------------------

  // Most width of the narrowest coarse window, in quarter starve codes, for settings 0 to 2;
  // a wider window takes setting 3. A window seen whole spans a multiple of four, so each limit
  // sits between two such widths: 16 | 20, 24 | 28 and 32 | 36.
  localparam int unsigned DskStepWidth0 = 18;
  localparam int unsigned DskStepWidth1 = 26;
  localparam int unsigned DskStepWidth2 = 34;

  function automatic logic [1:0] dsk_step_pick(input logic [9:0] width);
    if (width <= 10'(DskStepWidth0))      return 2'd0;
    else if (width <= 10'(DskStepWidth1)) return 2'd1;
    else if (width <= 10'(DskStepWidth2)) return 2'd2;
    else                                  return 2'd3;
  endfunction

  // ----------------------------------------------------------------------
  // Status
  // ----------------------------------------------------------------------

  typedef enum logic [1:0] {
    StepIdle   = 2'd0,
    StepGate   = 2'd1,
    StepCoarse = 2'd2,
    StepDeskew = 2'd3
  } train_step_e;

  typedef enum logic [3:0] {
    ErrNone          = 4'd0,
    ErrGateNoStrobe  = 4'd1,
    ErrGateSlot      = 4'd2,
    ErrGateVerify    = 4'd3,
    ErrGateTimeout   = 4'd4,
    ErrCoarseEdge    = 4'd5,
    ErrCoarseTimeout = 4'd6,
    ErrDeskewNone    = 4'd7,
    ErrDeskewWide    = 4'd8,
    ErrDeskewShift   = 4'd9,
    ErrDeskewRange   = 4'd10,
    ErrDeskewTimeout = 4'd11
  } train_error_e;

  // edge search of one window side over a sweep
  typedef enum logic [1:0] {
    TrkIdle = 2'd0,
    TrkWait = 2'd1,
    TrkPass = 2'd2,
    TrkDone = 2'd3
  } track_e;

  // ----------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------

  // x^7 + x^6 + 1, shifting left; bit 0 of the word is first in time
  function automatic logic [22:0] prbs7_word(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] word;
    logic        bit_new;
    s = state;
    for (int i = 0; i < 16; i++) begin
      bit_new = s[6] ^ s[5];
      s       = {s[5:0], bit_new};
      word[i] = bit_new;
    end
    return {s, word};
  endfunction

  function automatic logic [3:0] bin2gray(input logic [3:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  function automatic logic [3:0] gray2bin(input logic [3:0] gray);
    logic [3:0] bin;
    bin[3] = gray[3];
    for (int i = 2; i >= 0; i--) bin[i] = bin[i + 1] ^ gray[i];
    return bin;
  endfunction

endpackage
