// Testbench for hs_deser with ideal quarter-rate clocks sampling a serial PRBS7 stream.
`timescale 1ps/1fs
module tb_deser;

  localparam realtime UI = 125.0;
  localparam int STREAM_BITS = 1024;
  localparam int CYCLES = 40;       // rck0 cycles a case
  localparam int FIRST_LOAD = 10;   // rck0 rise that takes word 0

  logic [3:0]  rck = '0;
  logic        rst_n;
  logic [3:0]  q = 4'b1010;
  logic [3:0]  slip = '0;
  logic [15:0] word;
  logic        word_valid;

  int checks = 0;
  int failures = 0;

  hs_deser deser (
    .rck0(rck[0]), .rck90(rck[1]), .rck180(rck[2]), .rck270(rck[3]), .rst_n(rst_n),
    .q(q), .slip(slip), .word(word), .word_valid(word_valid)
  );

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // SERIAL STREAM
  logic    stream [STREAM_BITS];
  realtime stream_start;

  function automatic logic bit_at(input realtime t);
    return stream[$rtoi((t - stream_start) / UI)];
  endfunction

  // SLICERS
  // q_k follows the stream as sampled at rck_k's rise, q_delay later.
  realtime q_delay = 60.0;

  for (genvar k = 0; k < 4; k++) begin : slicer
    logic decision;

    always @(posedge rck[k]) begin
      decision = bit_at($realtime);
      #(q_delay) q[k] = decision;
    end
  end

  // SAMPLES AS THE RCK EDGES TAKE THEM
  logic sample [4 * CYCLES];

  // MONITOR
  logic        running = 1'b0;
  int          rise;
  int          words_seen;
  int          first_load;
  int          case_slip;
  string       case_name;

  function automatic logic [15:0] expected_word(input int k);
    for (int i = 0; i < 16; i++)
      expected_word[i] = sample[16 * k + case_slip + i];
  endfunction

  always @(posedge rck[0])
    if (running) begin
      // word and word_valid as this rise takes them
      check(word_valid == (rise >= FIRST_LOAD && (rise - FIRST_LOAD) % 4 == 0),
            $sformatf("%s: word_valid %b at rise %0d", case_name, word_valid, rise));
      if (word_valid) begin
        if (first_load < 0) first_load = rise;
        check(word == expected_word(words_seen),
              $sformatf("%s: word %0d %h, expected %h", case_name, words_seen, word, expected_word(words_seen)));
        words_seen++;
      end
      if (rise == 0)
        check(word == '0, $sformatf("%s: word at the first rise", case_name));
      rise++;
    end

  // One burst: static clocks in reset, release, then CYCLES rck0 cycles.
  task automatic run_case(input int slip_value, input int start_offset, input realtime latch_delay);
    realtime edge_time;
    int      phase;

    rck       = '0;
    rst_n     = 1'b0;
    q_delay   = latch_delay;
    q         = 4'b0101;
    slip      = slip_value[3:0];
    case_slip = slip_value;
    case_name = $sformatf("slip %0d offset %0d q delay %0.0f", slip_value, start_offset, latch_delay);
    #500;
    check(word == '0 && !word_valid, $sformatf("%s: reset state", case_name));
    #500;
    rst_n = 1'b1;
    #300;

    // the first rck0 rise takes bit start_offset, 40 ps into it
    stream_start = $realtime - start_offset * UI - 40.0;
    rise         = 0;
    words_seen   = 0;
    first_load   = -1;
    running      = 1'b1;
    for (int n = 0; n < 4 * CYCLES; n++) begin
      phase      = n % 4;
      edge_time  = $realtime;
      sample[n]  = bit_at(edge_time);
      rck[phase] = 1'b1;
      rck[(phase + 2) % 4] = 1'b0;
      #(UI);
    end
    running = 1'b0;
    rck     = '0;
    #1000;

    check(first_load == FIRST_LOAD, $sformatf("%s: first word taken at rck0 rise %0d", case_name, first_load));
    check(words_seen == (CYCLES - 1 - FIRST_LOAD) / 4 + 1, $sformatf("%s: %0d words", case_name, words_seen));
    for (int n = 0; n < 4 * CYCLES; n++)
      check(sample[n] == stream[start_offset + n], $sformatf("%s: sample %0d is stream bit", case_name, n));
  endtask

  int offsets [2] = '{0, 37};

  initial begin
    for (int n = 0; n < STREAM_BITS; n++)
      stream[n] = (n < 7) ? 1'(7'h2b >> (6 - n)) : stream[n - 7] ^ stream[n - 6];

    for (int s = 0; s < 16; s++)
      foreach (offsets[o]) begin
        run_case(s, offsets[o], 60.0);
        run_case(s, offsets[o], 200.0);
      end

    // asynchronous reset while the outputs are busy
    rst_n = 1'b0;
    #500;
    rst_n = 1'b1;
    #300;
    stream_start = $realtime;
    for (int n = 0; n < 4 * 20; n++) begin
      rck[n % 4] = 1'b1;
      rck[(n + 2) % 4] = 1'b0;
      #(UI);
    end
    rst_n = 1'b0;
    #1;
    check(word == '0 && !word_valid, "asynchronous reset without a clock");
    rck = '0;

    $display("tb_deser: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_deser failed");
    $display("PASS tb_deser");
    $finish;
  end

endmodule
