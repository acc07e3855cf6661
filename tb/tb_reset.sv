// Reset test of hs_ctrl: no output may be unknown during reset or after its release.
`timescale 1ps/1fs
module tb_reset;

  localparam int NDQ = 16;
  localparam realtime WORD = 2000.0;
  localparam int CLOCKS_AFTER = 40;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b1;
  logic                 reg_we = 1'b0;
  logic [4:0]           reg_addr = 'x;
  logic [15:0]          reg_wdata = 'x;
  logic [15:0]          reg_rdata;
  logic [15:0]          status;
  logic [NDQ-1:0][15:0] tx_word = 'x;
  logic                 tx_ready;
  logic [NDQ-1:0][15:0] rx_word;
  logic                 rx_valid;
  logic [NDQ-1:0][15:0] tx_d;
  logic                 ld_sync_n;
  logic                 oe;
  logic [3:0]           wdqs_e;
  logic                 pd;
  logic                 rx_en;
  logic                 div_rst;
  logic [7:0]           dly_code;
  logic [5:0]           vref_code;
  logic [NDQ-1:0][3:0]  q = 'x;         // slicers hold no defined state before the first strobe
  logic                 rck0 = 1'b0;
  logic                 rck90 = 1'b0;
  logic                 rck180 = 1'b1;
  logic                 rck270 = 1'b1;
  logic                 rd_cmd;

  hs_ctrl #(.NDQ(NDQ)) dut (.*);

  // OUTPUTS
  localparam int OUTPUTS = 14;
  string names [OUTPUTS] = '{"status", "tx_ready", "rx_word", "rx_valid", "tx_d", "ld_sync_n", "oe",
                             "wdqs_e", "pd", "rx_en", "div_rst", "dly_code", "vref_code", "rd_cmd"};
  bit    unknown [OUTPUTS];

  task automatic sample;
    logic known [OUTPUTS];
    known = '{!$isunknown(status), !$isunknown(tx_ready), !$isunknown(rx_word), !$isunknown(rx_valid),
              !$isunknown(tx_d), !$isunknown(ld_sync_n), !$isunknown(oe), !$isunknown(wdqs_e),
              !$isunknown(pd), !$isunknown(rx_en), !$isunknown(div_rst), !$isunknown(dly_code),
              !$isunknown(vref_code), !$isunknown(rd_cmd)};
    for (int n = 0; n < OUTPUTS; n++)
      if (known[n] !== 1'b1) unknown[n] = 1'b1;
  endtask

  int count;
  bit read_unknown;

  initial begin
    // reset asserted before the first clock edge, released on a falling edge
    #1 rst_n = 1'b0;
    #10 sample();
    repeat (3) begin
      #(WORD / 2) clk = 1'b1;
      sample();
      #(WORD / 2) clk = 1'b0;
      sample();
    end
    rst_n = 1'b1;
    repeat (CLOCKS_AFTER) begin
      #(WORD / 2) clk = 1'b1;
      #1 sample();
      #(WORD / 2 - 1) clk = 1'b0;
      sample();
    end

    // reg_rdata follows reg_addr, so it is looked at with each address driven in turn
    for (int a = 0; a < 32; a++) begin
      reg_addr = 5'(a);
      #1;
      if ($isunknown(reg_rdata)) read_unknown = 1'b1;
    end

    count = 0;
    for (int n = 0; n < OUTPUTS; n++)
      if (unknown[n]) begin
        count++;
        $display("unknown output %s", names[n]);
      end
    if (read_unknown) begin
      count++;
      $display("unknown output reg_rdata");
    end
    $display("reset_unknowns = %0d", count);
    if (count != 0) $fatal(1, "tb_reset failed");
    $display("PASS tb_reset");
    $finish;
  end

endmodule
