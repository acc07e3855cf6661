// Testbench for the write burst framing of hs_ctrl: tx_ready, tx_d, oe and the WDQS enables.
`timescale 1ps/1fs
module tb_write;

  localparam int NDQ = 16;
  localparam realtime WORD = 2000.0;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b1;
  logic                 reg_we = 1'b0;
  logic [4:0]           reg_addr = '0;
  logic [15:0]          reg_wdata = '0;
  logic [15:0]          reg_rdata;
  logic [15:0]          status;
  logic [NDQ-1:0][15:0] tx_word = '0;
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
  logic [NDQ-1:0][3:0]  q;
  logic                 rck0, rck90, rck180, rck270;
  logic                 rd_cmd;

  always #(WORD / 2) clk = !clk;

  hs_ctrl #(.NDQ(NDQ)) dut (.*);

  slice_stub #(.NDQ(NDQ)) slice (
    .clk(clk), .rd_cmd(rd_cmd), .length(dut.length), .train(dut.read_train),
    .dly_code(dly_code), .vref_code(vref_code), .div_rst(div_rst), .rx_en(rx_en), .pd(pd),
    .q(q), .rck0(rck0), .rck90(rck90), .rck180(rck180), .rck270(rck270)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic write_reg(input logic [4:0] addr, input logic [15:0] value);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = value;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  function automatic logic [NDQ-1:0][15:0] user_word(input int index);
    for (int i = 0; i < NDQ; i++)
      user_word[i] = 16'(index * 16'h0101 + i * 16'h1000 + 1);
  endfunction

  // USER SIDE
  // tx_word is set after each falling edge for the word that the next rising edge takes.
  int offered = 0;

  always @(negedge clk)
    tx_word = user_word(offered);

  always @(posedge clk)
    if (tx_ready) offered++;

  // DQ AND DRIVER ENABLE NEVER MEET A READ
  int overlaps = 0;

  always @(posedge clk)
    if (oe && (rx_en || rd_cmd)) overlaps++;

  // One write burst: the edge on which the command is accepted is edge 0.
  task automatic write_burst(input int words, input bit wait_for_start, input string name);
    int start;
    int ready_clocks;
    int strobe_cycles [3];
    int m;
    offered = 0;
    ready_clocks = 0;
    strobe_cycles = '{0, 0, 0};
    write_reg(5'd0, 16'(words << 1));
    // write_reg returns after the falling edge that follows the writing edge
    m = 1;
    if (wait_for_start) begin
      while (!oe) @(negedge clk);
      $display("%s: started after the burst in flight", name);
    end
    start = 0;
    // after edge m: the outputs of that edge
    for (m = 1; m <= words + 6; m++) begin
      if (m > 1 || !wait_for_start) @(negedge clk);
      if (tx_ready) ready_clocks++;
      if (m == 1) begin
        check(oe && wdqs_e == 4'b1100 && tx_ready, $sformatf("%s: oe, preamble and tx_ready after edge 1", name));
        strobe_cycles[0] += 2 * $countones(wdqs_e);
      end else if (m <= words + 1) begin
        check(oe && wdqs_e == 4'b1111, $sformatf("%s: data enables after edge %0d", name, m));
        check(tx_d == user_word(m - 2), $sformatf("%s: tx_d after edge %0d is user word %0d", name, m, m - 2));
        check(tx_ready == (m < words + 1), $sformatf("%s: tx_ready %b after edge %0d", name, tx_ready, m));
        strobe_cycles[1] += 2 * $countones(wdqs_e);
      end else if (m == words + 2) begin
        check(oe && wdqs_e == 4'b0011 && !tx_ready, $sformatf("%s: postamble after edge %0d", name, m));
        strobe_cycles[2] += 2 * $countones(wdqs_e);
      end else if (m == words + 3)
        check(oe && wdqs_e == 4'b0000, $sformatf("%s: oe held a word after the postamble", name));
      else
        check(!oe && wdqs_e == 4'b0000 && !tx_ready, $sformatf("%s: oe low after edge %0d", name, m));
    end
    check(ready_clocks == words, $sformatf("%s: tx_ready on %0d clocks", name, ready_clocks));
    check(offered == words, $sformatf("%s: %0d words taken", name, offered));
    check(strobe_cycles[0] == 4 && strobe_cycles[1] == 8 * words && strobe_cycles[2] == 4,
          $sformatf("%s: strobe cycles %0d %0d %0d", name, strobe_cycles[0], strobe_cycles[1], strobe_cycles[2]));
    repeat (2) @(negedge clk);
    check(!status[0], $sformatf("%s: free after the burst", name));
  endtask

  int clocks;

  initial begin
    #1 rst_n = 1'b0;
    #3000 rst_n = 1'b1;
    repeat (12) @(negedge clk);
    check(!status[0], "free after the wake");

    write_burst(1, 1'b0, "1 word");
    write_burst(3, 1'b0, "3 words");
    write_burst(255, 1'b0, "255 words");

    // a write written while a read is in flight waits for it
    write_reg(5'd0, 16'((8 << 1) | 1));
    repeat (3) @(negedge clk);
    write_burst(2, 1'b1, "2 words after a read");
    check(overlaps == 0, $sformatf("%0d clocks with oe high during a read", overlaps));

    // a command in idle is refused and sends nothing
    write_reg(5'd2, 16'd1);
    repeat (4) @(negedge clk);
    check(pd && status[7], "idle entered, pd high");
    write_reg(5'd0, 16'(4 << 1));
    check(status[6], "write command in idle refused");
    repeat (10) @(negedge clk);
    check(!oe && !tx_ready, "nothing sent in idle");
    write_reg(5'd2, 16'd0);
    check(!pd, "pd low after IDLE = 0");
    write_reg(5'd0, 16'(1 << 1));
    clocks = 0;
    while (!oe && clocks < 20) begin
      @(negedge clk);
      clocks++;
    end
    // IDLE = 0 lands on edge W and pd falls, the command lands on W + 2 and waits, the burst
    // is accepted on W + 8 and oe rises on W + 9
    check(clocks == 7, $sformatf("write after the wake: oe %0d clocks after the command's falling edge", clocks));

    $display("tb_write: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_write failed");
    $display("PASS tb_write");
    $finish;
  end

endmodule
