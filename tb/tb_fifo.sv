// Testbench for hs_deser into hs_rx_fifo: the last word of a 4-word read at every slip.
`timescale 1ps/1fs
module tb_fifo;

  localparam realtime UI = 125.0;
  localparam realtime WORD = 2000.0;
  localparam int      BITS = 64;       // a training burst
  localparam int      PRE = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  rck = 4'b1100;          // {rck270, rck180, rck90, rck0}, as div2 in reset
  logic        rck_run = 1'b1;
  logic [3:0]  q = '0;
  logic [3:0]  slip = '0;
  logic [15:0] word;
  logic        wclk;
  logic        pop;
  logic        empty;
  logic        overflow;
  logic [15:0] rdata;

  // the word clock runs at its own phase against the strobe
  initial #(777.0) forever #(WORD / 2) clk = !clk;

  /* verilator lint_off PINCONNECTEMPTY */
  hs_deser deser (
    .rck0(rck[0]), .rck90(rck[1]), .rck180(rck[2]), .rck270(rck[3]), .rst_n(rck_run),
    .q(q), .slip(slip), .word(word), .word_valid(), .wclk(wclk)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  hs_rx_fifo #(.WIDTH(16)) fifo (
    .wclk(wclk), .wrst_n(rck_run), .wdata(word), .clk(clk), .rst_n(rst_n), .clear(!rck_run),
    .pop(pop), .empty(empty), .overflow(overflow), .rdata(rdata)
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

  // DATA
  logic stream [BITS];

  function automatic logic [15:0] expected_word(input int k);
    for (int i = 0; i < 16; i++)
      expected_word[i] = stream[16 * k + i];
  endfunction

  // READ SIDE
  logic [15:0] received [16];
  int          count = 0;

  assign pop = !empty;

  always @(posedge clk)
    if (pop) begin
      if (count < 16) received[count] = rdata;
      count++;
    end

  // One burst: the first data bit is sample `position`, and slip = position puts it at word[0].
  task automatic burst(input int position, input int post_edges, input int expected_words, input string name);
    int edges;
    count = 0;
    slip  = 4'(position);
    @(negedge clk);
    rck_run = 1'b1;
    #(WORD / 2 + 300.0);
    edges = PRE + BITS + post_edges;
    for (int e = 0; e < edges; e++) begin
      int k;
      int b;
      k = e % 4;
      rck[k] = 1'b1;
      rck[(k + 2) % 4] = 1'b0;
      #60.0;
      b = e - position;
      q[k] = (b >= 0 && b < BITS) ? stream[b] : 1'b0;
      #(UI - 60.0);
    end
    // parked, then the word clock reads what is left before the resets
    repeat (4) @(posedge clk);
    @(negedge clk);
    check(count == expected_words, $sformatf("%s: %0d words, %0d expected", name, count, expected_words));
    for (int k = 0; k < expected_words && k < count; k++)
      check(received[k] == expected_word(k),
            $sformatf("%s: word %0d %h, expected %h", name, k, received[k], expected_word(k)));
    check(!overflow, $sformatf("%s: no overflow", name));
    rck_run = 1'b0;
    rck = 4'b1100;
    q = '0;
    repeat (2) @(negedge clk);
    check(empty, $sformatf("%s: empty after the resets", name));
  endtask

  initial begin
    for (int n = 0; n < BITS; n++)
      stream[n] = (n < 7) ? 1'(7'h7f >> (6 - n)) : stream[n - 7] ^ stream[n - 6];
    #1 rst_n = 1'b0;
    rck_run = 1'b0;
    #3000 rst_n = 1'b1;

    burst(1, 32, 4, "slip 1");
    burst(15, 32, 4, "slip 15");
    for (int s = 0; s < 16; s++)
      burst(s, 32, 4, $sformatf("slip %0d", s));
    // 25 postamble edges still give the wclk rise that takes the last word; 24 do not
    burst(15, 25, 4, "slip 15, 25 postamble edges");
    burst(15, 24, 3, "slip 15, 24 postamble edges");

    $display("tb_fifo: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_fifo failed");
    $display("PASS tb_fifo");
    $finish;
  end

endmodule
