// ------------------------------------------------------------------------
// rd_fifo.sv: 8:16 asynchronous FIFO from rck to wclk
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_fifo
  import rd_pkg::*;
(
  // rck side
  input  logic                 rck_i,
  input  logic [Bits*8-1:0]    q_i,
  input  logic                 gate_en_i,

  // wclk side
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 pop_i,
  output logic                 valid_o,
  output logic [Bits*16-1:0]   data_o,
  output logic                 seen_o
);

  localparam int unsigned Depth = 8;

  logic [Bits*16-1:0]  mem_q [Depth];

  // ----------------------------------------------------------------------
  // Write side
  // ----------------------------------------------------------------------

  logic                wr_rst_n;
  logic                half_q;
  logic [3:0]          wr_ptr_q, wr_gray_q;
  logic                seen_q;

  // The pair phase is held in reset while the gate is closed, as the divider is, so every burst
  // starts on an even rck. gate_en_i rises at least one word clock before the first rck of a
  // burst and falls after its last, so the release never meets an rck edge. rst_ni comes
  // synchronised from the word clock and the gate is closed when it releases, so the rck side
  // needs no synchroniser of its own, which would hold the first burst after reset in reset.
  assign wr_rst_n = rst_ni & gate_en_i;

  always_ff @(posedge rck_i or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      half_q <= 1'b0;
      seen_q <= 1'b0;
    end else begin
      half_q <= ~half_q;
      seen_q <= 1'b1;
    end
  end

  // Each word lands in the upper half of the entry at the write pointer, and the second rck of
  // the pair moves the first word down. Each q_i bit then drives one register an entry, within
  // the kit's fanout of eight, where a separate first-word register made nine.
  always_ff @(posedge rck_i) begin
    for (int e = 0; e < Depth; e++) begin
      if (wr_ptr_q[2:0] == 3'(e)) begin
        for (int b = 0; b < Bits; b++) begin
          mem_q[e][b*16+8 +: 8] <= q_i[b*8 +: 8];
          if (half_q) mem_q[e][b*16 +: 8] <= mem_q[e][b*16+8 +: 8];
        end
      end
    end
  end

  always_ff @(posedge rck_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wr_ptr_q  <= '0;
      wr_gray_q <= '0;
    end else begin
      if (half_q) begin
        wr_ptr_q  <= wr_ptr_q + 4'd1;
        wr_gray_q <= bin2gray(wr_ptr_q + 4'd1);
      end
    end
  end

  // ----------------------------------------------------------------------
  // Crossing
  // ----------------------------------------------------------------------

  logic [3:0] wr_gray_sync;

  sync_2ff #(.Width(5)) u_sync_wr (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    ({seen_q, wr_gray_q}),
    .q_o    ({seen_o, wr_gray_sync})
  );

  // ----------------------------------------------------------------------
  // Read side
  // ----------------------------------------------------------------------

  logic [3:0] rd_ptr_q, rd_ptr_d;

  assign valid_o = (rd_ptr_q != gray2bin(wr_gray_sync));
  assign data_o  = mem_q[rd_ptr_q[2:0]];

  always_comb begin
    rd_ptr_d = rd_ptr_q;
    if (pop_i && valid_o) rd_ptr_d = rd_ptr_q + 4'd1;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rd_ptr_q <= '0;
    else         rd_ptr_q <= rd_ptr_d;
  end

endmodule
