// ------------------------------------------------------------------------
// rd_logic.sv: read logic of one byte on the word clock
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_logic
  import rd_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // demux words
  input  logic                 rck_i,
  input  logic [Bits*8-1:0]    q_i,

  // controller reads and registers
  input  logic                 read_i,
  input  logic [4:0]           reg_addr_i,
  input  logic [15:0]          reg_wdata_i,
  input  logic                 reg_we_i,
  output logic [15:0]          reg_rdata_o,

  // lane
  output logic                 rd_cmd_o,
  output logic                 gate_en_o,
  output logic                 preamble_o,
  output logic [3:0]           starve_o,
  output logic [2:0]           dcd_o,
  output logic [Bits*6-1:0]    deskew_o,
  output logic [1:0]           dsk_step_o,

  // status
  output logic                 busy_o,
  output logic                 done_o,
  output logic                 fail_o,
  output logic [3:0]           error_o,
  output logic                 gap_o
);

  // ----------------------------------------------------------------------
  // Nets
  // ----------------------------------------------------------------------

  logic                rst_n;
  logic                start, override_en, gap_event;
  logic [3:0]          ovr_starve, train_starve;
  logic [2:0]          ovr_dcd, train_dcd;
  logic [4:0]          ovr_gate_slot, train_gate_slot, gate_slot;
  logic [Bits*6-1:0]   ovr_deskew, train_deskew;
  logic [1:0]          ovr_dsk_step, train_dsk_step;
  logic                train_cmd, wide, apply, busy, split, toggle, write_en;
  logic [1:0]          step;
  logic [11:0]         word_clocks;
  logic                cmd_q;

  logic                fifo_valid, fifo_pop, rck_seen;
  logic [Bits*16-1:0]  fifo_data;

  logic                result_valid, result_complete, word_valid;
  logic [Bits-1:0]     even_pass, odd_pass;
  logic [Bits*5-1:0]   word_errors;
  logic [1:0]          missing;

  // ----------------------------------------------------------------------
  // Reset
  // ----------------------------------------------------------------------

  reset_sync u_reset_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  // ----------------------------------------------------------------------
  // Read command
  // ----------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) cmd_q <= 1'b0;
    else         cmd_q <= busy ? train_cmd : read_i;
  end

  assign rd_cmd_o  = cmd_q;
  assign gate_slot = (!busy && override_en) ? ovr_gate_slot : train_gate_slot;
  assign starve_o  = (!busy && override_en) ? ovr_starve    : train_starve;
  assign dcd_o     = (!busy && override_en) ? ovr_dcd       : train_dcd;
  assign deskew_o  = (!busy && override_en) ? ovr_deskew    : train_deskew;
  assign dsk_step_o = (!busy && override_en) ? ovr_dsk_step  : train_dsk_step;

  // ----------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------

  rd_fifo u_fifo (
    .rck_i     (rck_i),
    .q_i       (q_i),
    .gate_en_i (write_en),
    .clk_i     (clk_i),
    .rst_ni    (rst_n),
    .pop_i     (fifo_pop),
    .valid_o   (fifo_valid),
    .data_o    (fifo_data),
    .seen_o    (rck_seen)
  );

  rd_burst u_burst (
    .clk_i             (clk_i),
    .rst_ni            (rst_n),
    .cmd_i             (cmd_q),
    .gate_slot_i       (gate_slot),
    .wide_i            (wide),
    .toggle_i          (toggle),
    .gate_en_o         (gate_en_o),
    .write_en_o        (write_en),
    .apply_o           (apply),
    .gap_o             (gap_event),
    .valid_i           (fifo_valid),
    .data_i            (fifo_data),
    .pop_o             (fifo_pop),
    .result_valid_o    (result_valid),
    .result_complete_o (result_complete),
    .even_pass_o       (even_pass),
    .odd_pass_o        (odd_pass),
    .word_valid_o      (word_valid),
    .word_errors_o     (word_errors),
    .missing_o         (missing)
  );

  rd_train u_train (
    .clk_i             (clk_i),
    .rst_ni            (rst_n),
    .start_i           (start),
    .cmd_o             (train_cmd),
    .wide_o            (wide),
    .gate_slot_o       (train_gate_slot),
    .apply_i           (apply),
    .seen_i            (rck_seen),
    .result_valid_i    (result_valid),
    .result_complete_i (result_complete),
    .even_pass_i       (even_pass),
    .odd_pass_i        (odd_pass),
    .starve_o          (train_starve),
    .dcd_o             (train_dcd),
    .deskew_o          (train_deskew),
    .dsk_step_o        (train_dsk_step),
    .busy_o            (busy),
    .done_o            (done_o),
    .fail_o            (fail_o),
    .step_o            (step),
    .error_o           (error_o),
    .split_o           (split),
    .word_clocks_o     (word_clocks)
  );

  rd_regs u_regs (
    .clk_i           (clk_i),
    .rst_ni          (rst_n),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .we_i            (reg_we_i),
    .rdata_o         (reg_rdata_o),
    .start_o         (start),
    .override_o      (override_en),
    .preamble_o      (toggle),
    .ovr_starve_o    (ovr_starve),
    .ovr_dcd_o       (ovr_dcd),
    .ovr_gate_slot_o (ovr_gate_slot),
    .ovr_deskew_o    (ovr_deskew),
    .ovr_dsk_step_o  (ovr_dsk_step),
    .gap_flag_o      (gap_o),
    .busy_i          (busy),
    .done_i          (done_o),
    .fail_i          (fail_o),
    .step_i          (step),
    .error_i         (error_o),
    .split_i         (split),
    .word_clocks_i   (word_clocks),
    .starve_i        (train_starve),
    .dcd_i           (train_dcd),
    .gate_slot_i     (train_gate_slot),
    .deskew_i        (train_deskew),
    .dsk_step_i      (train_dsk_step),
    .gap_i           (gap_event),
    .word_valid_i    (word_valid),
    .word_errors_i   (word_errors),
    .result_valid_i  (result_valid),
    .missing_i       (missing)
  );

  assign busy_o     = busy;
  assign preamble_o = toggle;

endmodule
