// Top of the slice logic: register port, burst sequencing, training and idle.
module hs_ctrl #(
  parameter int NDQ = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // REGISTER PORT
  input  logic                      reg_we,
  input  logic [3:0]                reg_addr,
  input  logic [15:0]               reg_wdata,
  output logic [15:0]               status,

  // USER DATA
  input  logic [NDQ-1:0][15:0]      tx_word,
  output logic                      tx_ready,
  output logic [NDQ-1:0][15:0]      rx_word,
  output logic                      rx_valid,

  // TO THE ANALOG SIDE
  output logic [NDQ-1:0][15:0]      tx_d,
  output logic                      ld_sync_n,
  output logic                      oe,
  output logic [3:0]                wdqs_e,
  output logic                      pd,
  output logic                      rx_en,
  output logic                      div_rst,
  output logic [7:0]                dly_code,
  output logic [5:0]                vref_code,

  // FROM THE ANALOG SIDE
  input  logic [NDQ-1:0][3:0]       q,
  input  logic                      rck0,
  input  logic                      rck90,
  input  logic                      rck180,
  input  logic                      rck270,

  // TO THE DRAM BENCH
  output logic                      rd_cmd
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{reg_we, reg_addr, reg_wdata, tx_word, q, rck0, rck90, rck180, rck270};
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      status    <= '0;
      tx_ready  <= 1'b0;
      rx_word   <= '0;
      rx_valid  <= 1'b0;
      tx_d      <= '0;
      ld_sync_n <= 1'b1;
      oe        <= 1'b0;
      wdqs_e    <= '0;
      pd        <= 1'b0;
      rx_en     <= 1'b0;
      div_rst   <= 1'b1;
      dly_code  <= 8'd96;
      vref_code <= 6'd32;
      rd_cmd    <= 1'b0;
    end

endmodule
