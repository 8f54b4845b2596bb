// ------------------------------------------------------------------------
// tb_reset.sv: unknown outputs of the read logic after reset
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        rck = 1'b0;
  logic [63:0] q = '0;
  logic        read = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic [15:0] reg_rdata;
  logic        rd_cmd, gate_en, preamble, busy, done, fail, gap;
  logic [3:0]  starve, error;
  logic [2:0]  dcd;
  logic [47:0] deskew;

  int unknown = 0;

  rd_logic dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .rck_i       (rck),
    .q_i         (q),
    .read_i      (read),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata),
    .rd_cmd_o    (rd_cmd),
    .gate_en_o   (gate_en),
    .preamble_o  (preamble),
    .starve_o    (starve),
    .dcd_o       (dcd),
    .deskew_o    (deskew),
    .busy_o      (busy),
    .done_o      (done),
    .fail_o      (fail),
    .error_o     (error),
    .gap_o       (gap)
  );

  always #4 clk = ~clk;

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic check(input string name, input logic [63:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) begin
        $display("unknown: %s[%0d]", name, i);
        unknown++;
      end
    end
  endtask

  task automatic check_outputs();
    check("rd_cmd_o", {63'd0, rd_cmd}, 1);
    check("gate_en_o", {63'd0, gate_en}, 1);
    check("preamble_o", {63'd0, preamble}, 1);
    check("starve_o", {60'd0, starve}, 4);
    check("dcd_o", {61'd0, dcd}, 3);
    check("deskew_o", {16'd0, deskew}, 48);
    check("busy_o", {63'd0, busy}, 1);
    check("done_o", {63'd0, done}, 1);
    check("fail_o", {63'd0, fail}, 1);
    check("error_o", {60'd0, error}, 4);
    check("gap_o", {63'd0, gap}, 1);
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      #1;
      check($sformatf("reg_rdata_o@%0d", address), {48'd0, reg_rdata}, 16);
    end
    reg_addr = '0;
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  initial begin
    repeat (4) @(posedge clk);
    #1;
    check_outputs();
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    check_outputs();
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
