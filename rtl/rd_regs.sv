// ------------------------------------------------------------------------
// rd_regs.sv: control, status, codes and error counters
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_regs
  import rd_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // register port
  input  logic [4:0]           addr_i,
  input  logic [15:0]          wdata_i,
  input  logic                 we_i,
  output logic [15:0]          rdata_o,

  // control
  output logic                 start_o,
  output logic                 override_o,
  output logic                 preamble_o,
  output logic [3:0]           ovr_starve_o,
  output logic [2:0]           ovr_dcd_o,
  output logic [4:0]           ovr_gate_slot_o,
  output logic [Bits*6-1:0]    ovr_deskew_o,
  output logic [1:0]           ovr_dsk_step_o,
  output logic                 gap_flag_o,

  // status and trained codes
  input  logic                 busy_i,
  input  logic                 done_i,
  input  logic                 fail_i,
  input  logic [1:0]           step_i,
  input  logic [3:0]           error_i,
  input  logic                 split_i,
  input  logic [11:0]          word_clocks_i,
  input  logic [3:0]           starve_i,
  input  logic [2:0]           dcd_i,
  input  logic [4:0]           gate_slot_i,
  input  logic [Bits*6-1:0]    deskew_i,
  input  logic [1:0]           dsk_step_i,

  // checker
  input  logic                 gap_i,
  input  logic                 word_valid_i,
  input  logic [Bits*5-1:0]    word_errors_i,
  input  logic                 result_valid_i,
  input  logic [1:0]           missing_i
);

  // ----------------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------------

  localparam logic [4:0] AddrCtrl        = 5'h00;
  localparam logic [4:0] AddrStatus      = 5'h01;
  localparam logic [4:0] AddrTrained     = 5'h02;
  localparam logic [4:0] AddrDeskew      = 5'h03;   // to 0x0A
  localparam logic [4:0] AddrOvrStrobe   = 5'h0B;
  localparam logic [4:0] AddrOvrDeskew   = 5'h0C;   // to 0x13
  localparam logic [4:0] AddrErrors      = 5'h14;   // to 0x1B
  localparam logic [4:0] AddrWordClocks  = 5'h1C;

  // ----------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------

  logic                   start_q, override_q, check_q, preamble_q, gap_flag_q;
  logic [3:0]             ovr_starve_q;
  logic [2:0]             ovr_dcd_q;
  logic [4:0]             ovr_gate_slot_q;
  logic [1:0]             ovr_dsk_step_q;
  logic [Bits-1:0][5:0]   ovr_deskew_q;
  logic [Bits-1:0][15:0]  errors_q;
  logic                   clear_errors, clear_gap;

  assign clear_errors = we_i && addr_i == AddrCtrl && wdata_i[3];
  assign clear_gap    = we_i && addr_i == AddrCtrl && wdata_i[4];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q         <= 1'b0;
      override_q      <= 1'b0;
      check_q         <= 1'b0;
      preamble_q      <= 1'b0;
      ovr_starve_q    <= StarveMid;
      ovr_dcd_q       <= DcdMid;
      ovr_gate_slot_q <= 5'd1;
      ovr_dsk_step_q  <= DskStepTop;
      ovr_deskew_q    <= {Bits{DeskewMid}};
    end else begin
      start_q <= we_i && addr_i == AddrCtrl && wdata_i[0];
      if (we_i && addr_i == AddrCtrl) begin
        override_q <= wdata_i[1];
        check_q    <= wdata_i[2];
        preamble_q <= wdata_i[5];
      end
      if (we_i && addr_i == AddrOvrStrobe) begin
        ovr_starve_q    <= wdata_i[3:0];
        ovr_dcd_q       <= wdata_i[6:4];
        ovr_gate_slot_q <= (wdata_i[12:8] == '0) ? 5'd1 : wdata_i[12:8];
        ovr_dsk_step_q  <= wdata_i[14:13];
      end
      for (int b = 0; b < Bits; b++) begin
        if (we_i && addr_i == AddrOvrDeskew + 5'(b)) ovr_deskew_q[b] <= wdata_i[5:0];
      end
    end
  end

  // ----------------------------------------------------------------------
  // Gap flag and error counters
  // ----------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gap_flag_q <= 1'b0;
      errors_q   <= '0;
    end else begin
      if (clear_gap)  gap_flag_q <= 1'b0;
      else if (gap_i) gap_flag_q <= 1'b1;

      for (int b = 0; b < Bits; b++) begin
        logic [16:0] sum;
        sum = {1'b0, errors_q[b]};
        if (check_q && !busy_i && word_valid_i)   sum = sum + 17'(word_errors_i[b*5 +: 5]);
        if (check_q && !busy_i && result_valid_i) sum = sum + {11'd0, missing_i, 4'd0};
        if (clear_errors)    errors_q[b] <= '0;
        else if (sum[16])    errors_q[b] <= 16'hFFFF;
        else                 errors_q[b] <= sum[15:0];
      end
    end
  end

  // ----------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------

  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      AddrCtrl:       rdata_o = {10'd0, preamble_q, 2'd0, check_q, override_q, 1'b0};
      AddrStatus:     rdata_o = {5'd0, split_i, gap_flag_q, error_i, step_i, fail_i, done_i, busy_i};
      AddrTrained:    rdata_o = {1'b0, dsk_step_i, gate_slot_i, 1'b0, dcd_i, starve_i};
      AddrOvrStrobe:  rdata_o = {1'b0, ovr_dsk_step_q, ovr_gate_slot_q, 1'b0, ovr_dcd_q, ovr_starve_q};
      AddrWordClocks: rdata_o = {4'd0, word_clocks_i};
      default: begin
        for (int b = 0; b < Bits; b++) begin
          if (addr_i == AddrDeskew + 5'(b))    rdata_o = {10'd0, deskew_i[b*6 +: 6]};
          if (addr_i == AddrOvrDeskew + 5'(b)) rdata_o = {10'd0, ovr_deskew_q[b]};
          if (addr_i == AddrErrors + 5'(b))    rdata_o = errors_q[b];
        end
      end
    endcase
  end

  logic unused_wdata;
  assign unused_wdata = ^{wdata_i[15], wdata_i[7]};

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  assign start_o         = start_q;
  assign override_o      = override_q;
  assign preamble_o      = preamble_q;
  assign ovr_starve_o    = ovr_starve_q;
  assign ovr_dcd_o       = ovr_dcd_q;
  assign ovr_gate_slot_o = ovr_gate_slot_q;
  assign ovr_deskew_o    = ovr_deskew_q;
  assign ovr_dsk_step_o  = ovr_dsk_step_q;
  assign gap_flag_o      = gap_flag_q;

endmodule
