// ------------------------------------------------------------------------
// rd_burst.sv: read commands, strobe gate and burst checker
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_burst
  import rd_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // commands
  input  logic                 cmd_i,
  input  logic [4:0]           gate_slot_i,
  input  logic                 wide_i,
  input  logic                 toggle_i,
  output logic                 gate_en_o,
  output logic                 write_en_o,
  output logic                 apply_o,
  output logic                 gap_o,

  // FIFO
  input  logic                 valid_i,
  input  logic [Bits*16-1:0]   data_i,
  output logic                 pop_o,

  // results
  output logic                 result_valid_o,
  output logic                 result_complete_o,
  output logic [Bits-1:0]      even_pass_o,
  output logic [Bits-1:0]      odd_pass_o,
  output logic                 word_valid_o,
  output logic [Bits*5-1:0]    word_errors_o,
  output logic [1:0]           missing_o
);

  localparam int unsigned PipeDepth = 33;
  localparam int unsigned Queue     = 4;
  localparam logic [3:0]  WindowLen = 4'(BurstWords + 3);
  localparam logic [4:0]  GateLen   = 5'(BurstWords + 2);

  // ----------------------------------------------------------------------
  // Command pipe and taps
  // ----------------------------------------------------------------------

  logic [PipeDepth-1:0] pipe_q;
  logic [PipeDepth:0]   taps;
  logic                 open_tap, early_tap, window_tap;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) pipe_q <= '0;
    else         pipe_q <= {pipe_q[PipeDepth-2:0], cmd_i};
  end

  // taps[i] holds the command of i word clocks ago; gate_slot_i is at least 1
  assign taps       = {pipe_q, cmd_i};
  assign open_tap   = taps[6'(gate_slot_i)];
  assign early_tap  = taps[6'(gate_slot_i) - 6'd1];

  // The window tap lies two slots past the open tap. Its index is one bit wider than the slot and
  // the pipe one stage deeper, so that slot 31 does not wrap to 0. This costs one flop and keeps
  // every value of the 5-bit register field usable.
  assign window_tap = taps[6'(gate_slot_i) + 6'd2];

  // The toggling preamble's first strobe edge can come before the open tap's edge, so its codes
  // change one word clock earlier, still after the previous burst's last rck.
  assign apply_o    = toggle_i ? early_tap : open_tap;

  // ----------------------------------------------------------------------
  // Gate enable
  // ----------------------------------------------------------------------

  logic [4:0] gate_count_q, gate_count_d;
  logic       gate_en_q, gate_en_d;

  always_comb begin
    gate_count_d = gate_count_q;
    if (open_tap)                 gate_count_d = GateLen;
    else if (gate_count_q != '0)  gate_count_d = gate_count_q - 5'd1;
    gate_en_d = (gate_count_d != '0) || wide_i;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gate_count_q <= '0;
      gate_en_q    <= 1'b0;
    end else begin
      gate_count_q <= gate_count_d;
      gate_en_q    <= gate_en_d;
    end
  end

  // With the toggling preamble the gate must open before the first preamble edge, half a word
  // clock ahead of gate_en_q, so this register takes gate_en_d on the falling edge (a half-cycle
  // path). The FIFO write side keeps gate_en_q, which still spans every rck of the burst.
  logic gate_early_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) gate_early_q <= 1'b0;
    else         gate_early_q <= gate_en_d;
  end

  assign gate_en_o  = toggle_i ? gate_early_q : gate_en_q;
  assign write_en_o = gate_en_q;

  // ----------------------------------------------------------------------
  // Read gap
  // ----------------------------------------------------------------------

  logic [4:0] since_q, since_d;
  logic       seen_q, gap_q, gap_d;

  always_comb begin
    since_d = (since_q == 5'd31) ? since_q : since_q + 5'd1;
    gap_d   = 1'b0;
    if (cmd_i) begin
      since_d = 5'd1;
      gap_d   = seen_q && (since_q < 5'(BurstWords + GapMin)) && (since_q != 5'(BurstWords));
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      since_q <= 5'd31;
      seen_q  <= 1'b0;
      gap_q   <= 1'b0;
    end else begin
      since_q <= since_d;
      seen_q  <= seen_q | cmd_i;
      gap_q   <= gap_d;
    end
  end

  assign gap_o = gap_q;

  // ----------------------------------------------------------------------
  // Burst windows
  // ----------------------------------------------------------------------

  logic [2:0] pend_num_q, pend_num_d;
  logic [3:0] pend_left_q [Queue];
  logic [3:0] pend_left_d [Queue];
  logic       word_here, burst_done, burst_timeout;
  logic [1:0] word_index_q, word_index_d;

  assign pop_o     = valid_i;
  assign word_here = valid_i && (pend_num_q != '0);

  always_comb begin
    burst_done    = word_here && (word_index_q == 2'(BurstWords - 1));
    burst_timeout = !burst_done && (pend_num_q != '0) && (pend_left_q[0] == 4'd1);

    word_index_d = word_index_q;
    if (burst_done || burst_timeout) word_index_d = '0;
    else if (word_here)              word_index_d = word_index_q + 2'd1;

    // age, retire the oldest, then append
    pend_num_d = pend_num_q;
    for (int i = 0; i < Queue; i++) begin
      pend_left_d[i] = (pend_left_q[i] > 4'd1) ? pend_left_q[i] - 4'd1 : 4'd1;
    end
    if (burst_done || burst_timeout) begin
      for (int i = 0; i < Queue - 1; i++) pend_left_d[i] = pend_left_d[i + 1];
      pend_left_d[Queue - 1] = 4'd1;
      pend_num_d = pend_num_q - 3'd1;
    end
    if (window_tap && (pend_num_d != 3'(Queue))) begin
      pend_left_d[pend_num_d[1:0]] = WindowLen;
      pend_num_d = pend_num_d + 3'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pend_num_q   <= '0;
      word_index_q <= '0;
      for (int i = 0; i < Queue; i++) pend_left_q[i] <= 4'd1;
    end else begin
      pend_num_q   <= pend_num_d;
      word_index_q <= word_index_d;
      for (int i = 0; i < Queue; i++) pend_left_q[i] <= pend_left_d[i];
    end
  end

  // ----------------------------------------------------------------------
  // PRBS7 check
  // ----------------------------------------------------------------------

  logic [6:0]         prbs_q [Bits];
  logic [6:0]         prbs_d [Bits];
  logic [Bits-1:0]    even_err_q, even_err_d, odd_err_q, odd_err_d;
  logic [Bits-1:0]    even_acc, odd_acc;
  logic [Bits*5-1:0]  word_errors;

  always_comb begin
    logic [22:0] next;
    logic [15:0] diff;
    even_acc    = even_err_q;
    odd_acc     = odd_err_q;
    word_errors = '0;
    for (int b = 0; b < Bits; b++) begin
      next = prbs7_word(prbs_q[b]);
      diff = next[15:0] ^ data_i[b*16 +: 16];

      prbs_d[b] = prbs_q[b];
      if (word_here) begin
        prbs_d[b]   = next[22:16];
        even_acc[b] = even_err_q[b] | (|(diff & 16'h5555));
        odd_acc[b]  = odd_err_q[b]  | (|(diff & 16'hAAAA));
        word_errors[b*5 +: 5] = 5'($countones(diff));
      end
      if (burst_done || burst_timeout) prbs_d[b] = bit_seed(b);
    end
    even_err_d = (burst_done || burst_timeout) ? '0 : even_acc;
    odd_err_d  = (burst_done || burst_timeout) ? '0 : odd_acc;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      even_err_q <= '0;
      odd_err_q  <= '0;
      for (int b = 0; b < Bits; b++) prbs_q[b] <= bit_seed(b);
    end else begin
      even_err_q <= even_err_d;
      odd_err_q  <= odd_err_d;
      for (int b = 0; b < Bits; b++) prbs_q[b] <= prbs_d[b];
    end
  end

  // ----------------------------------------------------------------------
  // Results
  // ----------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      result_valid_o    <= 1'b0;
      result_complete_o <= 1'b0;
      even_pass_o       <= '0;
      odd_pass_o        <= '0;
      word_valid_o      <= 1'b0;
      word_errors_o     <= '0;
      missing_o         <= '0;
    end else begin
      result_valid_o    <= burst_done || burst_timeout;
      result_complete_o <= burst_done;
      even_pass_o       <= burst_done ? ~even_acc : '0;
      odd_pass_o        <= burst_done ? ~odd_acc : '0;
      word_valid_o      <= word_here;
      word_errors_o     <= word_errors;
      missing_o         <= burst_timeout ? 2'(BurstWords) - word_index_q : 2'd0;
    end
  end

endmodule
