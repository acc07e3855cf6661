// Analog side of the slice as real-number models, for NDQ DQs around hs_ctrl.
`timescale 1ps/1fs
module hs_slice_model #(
  parameter int NDQ = 16
) (
  input  logic                 clk,

  // FROM HS_CTRL
  input  logic [NDQ-1:0][15:0] tx_d,
  input  logic                 ld_sync_n,
  input  logic                 oe,
  input  logic [3:0]           wdqs_e,
  input  logic                 pd,
  input  logic                 rx_en,
  input  logic                 div_rst,
  input  logic [7:0]           dly_code,
  input  logic [5:0]           vref_code,
  input  logic                 rd_cmd,

  // TO HS_CTRL
  output logic [NDQ-1:0][3:0]  q,
  output logic                 rck0,
  output logic                 rck90,
  output logic                 rck180,
  output logic                 rck270
);

  logic wdqs_d;                                 // WDQS at the DRAM pads
  logic rdqs_h;                                 // RDQS at the host pads
  real  vref;
  logic vref_ready;

  initial if (NDQ > hs_channel::LINES) $fatal(1, "hs_slice_model: NDQ above %0d lines", hs_channel::LINES);

  hs_tx_model #(.NDQ(NDQ)) u_tx (
    .clk, .tx_d, .ld_sync_n, .oe, .wdqs_e, .pd, .wdqs_d
  );

  hs_dram_model #(.NDQ(NDQ)) u_dram (
    .clk, .rd_cmd, .wdqs_d, .rdqs_h
  );

  hs_strobe_model u_strobe (
    .rdqs_h, .rx_en, .pd, .div_rst, .dly_code, .rck0, .rck90, .rck180, .rck270
  );

  hs_vref_model u_vref (
    .pd, .vref_code, .vref, .ready(vref_ready)
  );

  hs_slicer_model #(.NDQ(NDQ)) u_slicer (
    .rck0, .rck90, .rck180, .rck270, .vref, .vref_ready, .q
  );

endmodule
