// Testbench for hs_deser into hs_rx_fifo: the last word of a 4-word read at every slip, reads at the fixed latency, and overflow.
`timescale 1ps/1fs
module tb_fifo;

  localparam realtime UI = 125.0;
  localparam realtime WORD = 2000.0;
  localparam int      BITS = 64;       // a training burst
  localparam int      LONG = 8;        // words of a read that fills the FIFO
  localparam int      PRE = 8;
  localparam int      LATENCY = 11;    // hs_ctrl's READ_LATENCY

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  rck = 4'b1100;          // {rck270, rck180, rck90, rck0}, as div2 in reset
  logic        rck_run = 1'b1;
  logic [3:0]  q = '0;
  logic [3:0]  slip = '0;
  logic [15:0] word;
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
    .q(q), .slip(slip), .word(word), .word_valid()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  hs_rx_fifo #(.WIDTH(16)) fifo (
    .rck0(rck[0]), .wrst_n(rck_run), .wdata(word), .clk(clk), .rst_n(rst_n), .clear(!rck_run),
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
  endtask

  task automatic park(input string name);
    rck_run = 1'b0;
    rck = 4'b1100;
    q = '0;
    repeat (2) @(negedge clk);
    check(empty && !overflow, $sformatf("%s: empty after the resets", name));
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
    check(!overflow, $sformatf("%s: no overflow", name));
    park(name);
  endtask

  // One read as hs_ctrl times it: rd_cmd sampled on edge n, the rck domain released on edge n + 3,
  // the first strobe rise 8 ns plus the strobe path delay after edge n, and word k popped on edge
  // n + 11 + k whether or not the FIFO shows it. The shortest delay leaves each word longest in the
  // FIFO, the longest leaves the crossing least time.
  task automatic fixed_burst(input int position, input realtime delay, input int words, input string name);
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
        repeat (LATENCY - 1) @(posedge clk);
        #100.0 fixed_pop = 1'b1;
        repeat (words) @(posedge clk);
        #100.0 fixed_pop = 1'b0;
      end
      begin
        #(4 * WORD + delay);
        strobe(position, 16 * words, 32);
      end
    join
    check(missing == 0, $sformatf("%s: %0d words missing at the fixed latency", name, missing));
    check_words(words, name);
    check(!overflow, $sformatf("%s: no overflow", name));
    fixed = 1'b0;
    park(name);
  endtask

  // A read that nothing pops until the strobe has parked: five words fill the FIFO, and a sixth
  // overwrites the oldest and must be reported.
  task automatic unread_burst(input int words, input string name);
    count     = 0;
    slip      = 4'd8;
    fixed     = 1'b1;
    fixed_pop = 1'b0;
    @(negedge clk);
    rck_run = 1'b1;
    #(WORD / 2 + 300.0);
    strobe(8, 16 * words, 32);
    repeat (4) @(posedge clk);
    @(negedge clk);
    if (words <= 5) begin
      check(!overflow, $sformatf("%s: no overflow", name));
      fixed = 1'b0;
      repeat (words + 2) @(posedge clk);
      @(negedge clk);
      check_words(words, name);
    end else
      check(overflow, $sformatf("%s: overflow reported", name));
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
    // 17 postamble edges still give the rck0 rise that takes the last word; 16 do not
    burst(15, 17, 4, "slip 15, 17 postamble edges");
    burst(15, 16, 3, "slip 15, 16 postamble edges");

    // The first data bit is sample 8 - floor(d / UI) for a strobe path delay d, so the slips reach
    // it for d from 0 up to 9 UI (1.125 ns). The reads below take both ends of that range at both
    // ends of the slips. The synchroniser here never goes metastable, so the top of the range
    // is also read with one word clock more delay, as when the first flop resolves a clock late.
    fixed_burst(0, 0.0, LONG, "fixed latency, slip 0, strobe delay 0 ns");
    fixed_burst(8, 0.0, LONG, "fixed latency, slip 8, strobe delay 0 ns");
    fixed_burst(15, 0.0, LONG, "fixed latency, slip 15, strobe delay 0 ns");
    fixed_burst(0, 1120.0, LONG, "fixed latency, slip 0, strobe delay 1.12 ns");
    fixed_burst(15, 1120.0, LONG, "fixed latency, slip 15, strobe delay 1.12 ns");
    fixed_burst(0, 3120.0, LONG, "fixed latency, slip 0, strobe delay 1.12 ns and a late synchroniser");
    fixed_burst(15, 3120.0, LONG, "fixed latency, slip 15, strobe delay 1.12 ns and a late synchroniser");
    for (int s = 0; s < 16; s++) begin
      fixed_burst(s, 0.0, 4, $sformatf("fixed latency, 4 words, slip %0d, strobe delay 0 ns", s));
      fixed_burst(s, 1120.0, 4, $sformatf("fixed latency, 4 words, slip %0d, strobe delay 1.12 ns", s));
    end

    unread_burst(5, "five words unread");
    unread_burst(6, "six words unread");

    $display("tb_fifo: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_fifo failed");
    $display("PASS tb_fifo");
    $finish;
  end

endmodule
