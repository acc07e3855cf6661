// Testbench for hs_deser into hs_rx_fifo: the last word of a 4-word read at every slip, and reads at the fixed latency.
`timescale 1ps/1fs
module tb_fifo;

  localparam realtime UI = 125.0;
  localparam realtime WORD = 2000.0;
  localparam int      BITS = 64;       // a training burst
  localparam int      LONG = 8;        // words of a read that fills the FIFO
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
  logic        fixed = 1'b0;           // pop at hs_ctrl's fixed latency rather than when a word shows
  logic        fixed_pop = 1'b0;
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
  logic stream [16 * LONG];

  function automatic logic [15:0] expected_word(input int k);
    for (int i = 0; i < 16; i++)
      expected_word[i] = stream[16 * k + i];
  endfunction

  // READ SIDE
  logic [15:0] received [16];
  int          count = 0;
  int          missing = 0;

  assign pop = fixed ? fixed_pop : !empty;

  always @(posedge clk)
    if (pop) begin
      if (empty) missing++;
      if (count < 16) received[count] = rdata;
      count++;
    end

  // STROBE
  // The first edge is an rck0 rise, and the first data bit is sample `position`.
  task automatic strobe(input int position, input int bits, input int post_edges);
    int edges;
    edges = PRE + bits + post_edges;
    for (int e = 0; e < edges; e++) begin
      int k;
      int b;
      k = e % 4;
      rck[k] = 1'b1;
      rck[(k + 2) % 4] = 1'b0;
      #60.0;
      b = e - position;
      q[k] = (b >= 0 && b < bits) ? stream[b] : 1'b0;
      #(UI - 60.0);
    end
  endtask

  task automatic check_words(input int expected_words, input string name);
    check(count == expected_words, $sformatf("%s: %0d words, %0d expected", name, count, expected_words));
    for (int k = 0; k < expected_words && k < count; k++)
      check(received[k] == expected_word(k),
            $sformatf("%s: word %0d %h, expected %h", name, k, received[k], expected_word(k)));
    check(!overflow, $sformatf("%s: no overflow", name));
  endtask

  task automatic park(input string name);
    rck_run = 1'b0;
    rck = 4'b1100;
    q = '0;
    repeat (2) @(negedge clk);
    check(empty, $sformatf("%s: empty after the resets", name));
  endtask

  // One burst: the first data bit is sample `position`, and slip = position puts it at word[0].
  task automatic burst(input int position, input int post_edges, input int expected_words, input string name);
    count = 0;
    slip  = 4'(position);
    @(negedge clk);
    rck_run = 1'b1;
    #(WORD / 2 + 300.0);
    strobe(position, BITS, post_edges);
    // parked, then the word clock reads what is left before the resets
    repeat (4) @(posedge clk);
    @(negedge clk);
    check_words(expected_words, name);
    park(name);
  endtask

  // One 8-word read as hs_ctrl times it: rd_cmd sampled on edge n, the rck domain released on edge
  // n + 3, the first strobe rise 8 ns plus the strobe path delay after edge n, and word k popped on
  // edge n + 12 + k whether or not the FIFO shows it. The shortest delay leaves each word longest
  // in the FIFO, the longest leaves the crossing least time.
  task automatic fixed_burst(input int position, input realtime delay, input string name);
    count   = 0;
    missing = 0;
    slip    = 4'(position);
    fixed   = 1'b1;
    @(posedge clk);
    fork
      begin
        repeat (3) @(posedge clk);
        #100.0 rck_run = 1'b1;
      end
      begin
        repeat (11) @(posedge clk);
        #100.0 fixed_pop = 1'b1;
        repeat (LONG) @(posedge clk);
        #100.0 fixed_pop = 1'b0;
      end
      begin
        #(4 * WORD + delay);
        strobe(position, 16 * LONG, 32);
      end
    join
    check(missing == 0, $sformatf("%s: %0d words missing at the fixed latency", name, missing));
    check_words(LONG, name);
    fixed = 1'b0;
    park(name);
  endtask

  initial begin
    for (int n = 0; n < 16 * LONG; n++)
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
    // strobe path delays from the pads to rck0 of 0 and 1 ns, outside every corner's range
    // (code 0 at ff to code 191 at ss)
    fixed_burst(1, 0.0, "fixed latency, slip 1, strobe delay 0 ns");
    fixed_burst(15, 0.0, "fixed latency, slip 15, strobe delay 0 ns");
    fixed_burst(1, 1000.0, "fixed latency, slip 1, strobe delay 1 ns");
    fixed_burst(15, 1000.0, "fixed latency, slip 15, strobe delay 1 ns");

    $display("tb_fifo: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_fifo failed");
    $display("PASS tb_fifo");
    $finish;
  end

endmodule
