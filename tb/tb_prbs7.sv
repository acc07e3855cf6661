// Testbench for hs_prbs7_gen and hs_prbs7_chk against a recurrence computed here.
`timescale 1ps/1fs
module tb_prbs7;

  localparam int REF_BITS = 1024;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        seed_load = 1'b0;
  logic [6:0]  gen_seed = 7'h7f;
  logic        en = 1'b0;
  logic [15:0] gen_word;

  logic        mode = 1'b0;
  logic [6:0]  chk_seed = 7'h7f;
  logic        start = 1'b0;
  logic        valid = 1'b0;
  logic [15:0] chk_word = '0;
  logic [15:0] err_bits;
  logic [31:0] bits;
  logic        locked;

  int checks = 0;
  int failures = 0;

  hs_prbs7_gen prbs_generator (
    .clk(clk), .rst_n(rst_n), .seed_load(seed_load), .seed(gen_seed), .en(en), .word(gen_word)
  );

  hs_prbs7_chk prbs_checker (
    .clk(clk), .rst_n(rst_n), .mode(mode), .seed(chk_seed), .start(start), .valid(valid),
    .word(chk_word), .err_bits(err_bits), .bits(bits), .locked(locked)
  );

  always #1000 clk = !clk;

  // REFERENCE
  // Bits 0..6 are seed[6]..seed[0]; bit n is bit n-7 XOR bit n-6.
  logic reference [REF_BITS];

  task automatic make_reference(input logic [6:0] seed);
    for (int n = 0; n < REF_BITS; n++)
      reference[n] = (n < 7) ? seed[6 - n] : reference[n - 7] ^ reference[n - 6];
  endtask

  function automatic logic [15:0] reference_word(input int first_bit);
    for (int i = 0; i < 16; i++)
      reference_word[i] = reference[first_bit + i];
  endfunction

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // DRIVERS
  task automatic tick;
    @(posedge clk);
    #100;
  endtask

  task automatic send(input logic [15:0] value);
    valid    = 1'b1;
    chk_word = value;
    tick();
    valid    = 1'b0;
  endtask

  task automatic begin_check(input logic check_mode, input logic [6:0] seed);
    mode     = check_mode;
    chk_seed = seed;
    start    = 1'b1;
    tick();
    start    = 1'b0;
  endtask

  // Sends count words of the reference from bit offset; flip_* name stream bits to invert, -1 for none.
  task automatic send_stream(input int offset, input int count, input int flip_a, input int flip_b,
                             input int flip_c);
    logic [15:0] value;
    for (int k = 0; k < count; k++) begin
      value = reference_word(offset + 16 * k);
      for (int i = 0; i < 16; i++)
        if (16 * k + i == flip_a || 16 * k + i == flip_b || 16 * k + i == flip_c) value[i] = !value[i];
      send(value);
    end
  endtask

  logic        stream_bits [300];
  logic [6:0]  seeds [5] = '{7'h01, 7'h5a, 7'h7f, 7'h33, 7'h40};
  int          ones;
  int          offset;
  logic [15:0] held;
  int          random_seed = 20261220;

  initial begin
    rst_n = 1'b0;
    #1500 rst_n = 1'b1;
    #100;

    // GENERATOR RESET AND KNOWN ANSWER
    make_reference(7'h7f);
    check(gen_word == 16'h207f, $sformatf("reset word %h, expected 207f", gen_word));
    check(gen_word == reference_word(0), "reset word against reference");
    check(reference_word(0) == 16'h207f, "reference known answer");

    // GENERATOR SEQUENCE, PERIOD AND BALANCE
    foreach (seeds[s]) begin
      make_reference(seeds[s]);
      gen_seed  = seeds[s];
      seed_load = 1'b1;
      tick();
      seed_load = 1'b0;
      en        = 1'b1;
      for (int k = 0; k < 18; k++) begin
        check(gen_word == reference_word(16 * k),
              $sformatf("seed %h word %0d: %h, expected %h", seeds[s], k, gen_word, reference_word(16 * k)));
        for (int i = 0; i < 16; i++)
          if (16 * k + i < 300) stream_bits[16 * k + i] = gen_word[i];
        tick();
      end
      en = 1'b0;
      for (int i = 0; i < 7; i++)
        check(stream_bits[i] == seeds[s][6 - i], $sformatf("seed %h bit %0d is seed[%0d]", seeds[s], i, 6 - i));
      ones = 0;
      for (int n = 0; n < 127; n++) ones += stream_bits[n];
      check(ones == 64, $sformatf("seed %h: %0d ones in 127 bits, expected 64", seeds[s], ones));
      for (int n = 0; n + 127 < 288; n++)
        check(stream_bits[n + 127] == stream_bits[n], $sformatf("seed %h period 127 at bit %0d", seeds[s], n));
    end

    // GENERATOR CONTROLS
    make_reference(7'h5a);
    gen_seed  = 7'h5a;
    seed_load = 1'b1;
    tick();
    seed_load = 1'b0;
    held = gen_word;
    tick();
    tick();
    check(gen_word == held && held == reference_word(0), "en low holds the word");
    en = 1'b1;
    tick();
    tick();
    check(gen_word == reference_word(32), "two words after en");
    seed_load = 1'b1;
    tick();
    seed_load = 1'b0;
    check(gen_word == reference_word(0), "seed_load with en restarts the sequence");
    tick();
    check(gen_word == reference_word(16), "sequence continues after restart");
    en = 1'b0;

    // SEEDED CHECK, CLEAN AND WITH THREE FLIPPED BITS
    make_reference(7'h5a);
    begin_check(1'b0, 7'h5a);
    check(locked && err_bits == 0 && bits == 0, "seeded start clears and locks");
    send_stream(0, 20, -1, -1, -1);
    check(err_bits == 0 && bits == 320, $sformatf("seeded clean: %0d errors in %0d bits", err_bits, bits));
    begin_check(1'b0, 7'h5a);
    send_stream(0, 20, 37, 112, 127);
    check(err_bits == 3 && bits == 320, $sformatf("seeded three flips: %0d errors in %0d bits", err_bits, bits));

    // GAPS IN VALID AND START WITH VALID
    begin_check(1'b0, 7'h5a);
    send(reference_word(0));
    tick();
    tick();
    send(reference_word(16));
    check(err_bits == 0 && bits == 32, "seeded check across gaps in valid");
    mode     = 1'b0;
    chk_seed = 7'h5a;
    start    = 1'b1;
    send(reference_word(0));
    start    = 1'b0;
    send(reference_word(16));
    check(err_bits == 0 && bits == 32, "word valid with start is the first word");

    // SELF-LOCKING, EVERY BIT OFFSET
    for (offset = 0; offset < 16; offset++) begin
      begin_check(1'b1, 7'h00);
      check(!locked, $sformatf("self-lock offset %0d unlocked before data", offset));
      send_stream(offset + 3, 12, -1, -1, -1);
      check(locked && err_bits == 0 && bits == 11 * 16,
            $sformatf("self-lock offset %0d: locked %0d, %0d errors in %0d bits", offset, locked, err_bits, bits));
    end

    // SEEDED CHECK, EVERY BIT OFFSET
    for (offset = 1; offset < 16; offset++) begin
      begin_check(1'b0, 7'h5a);
      send_stream(offset, 12, -1, -1, -1);
      check(err_bits > 40, $sformatf("seeded offset %0d must fail: %0d errors in %0d bits", offset, err_bits, bits));
    end

    // RANDOM BIT OFFSET
    offset = 1 + ($urandom(random_seed) % 15);
    begin_check(1'b1, 7'h00);
    send_stream(offset, 10, -1, -1, -1);
    check(locked && err_bits == 0, $sformatf("random offset %0d passes self-locked", offset));
    begin_check(1'b0, 7'h5a);
    send_stream(offset, 10, -1, -1, -1);
    check(err_bits > 0, $sformatf("random offset %0d fails seeded (%0d errors)", offset, err_bits));
    begin_check(1'b0, 7'h5a);
    send_stream(0, 10, -1, -1, -1);
    check(err_bits == 0, "random offset case passes seeded once aligned");

    // SELF-LOCKING, THREE FLIPPED BITS AFTER LOCK
    begin_check(1'b1, 7'h00);
    send_stream(5, 20, 16, 17, 300);
    check(err_bits == 3 && bits == 19 * 16, $sformatf("self-lock three flips: %0d errors in %0d bits", err_bits, bits));

    // SELF-LOCKING REFUSES THE ALL-ZERO STATE
    begin_check(1'b1, 7'h00);
    send(16'h0000);
    send(16'h0000);
    check(!locked && bits == 0, "all-zero input does not lock");
    send_stream(9, 5, -1, -1, -1);
    check(locked && bits == 4 * 16, "locks on the first nonzero word");

    // SATURATION
    begin_check(1'b0, 7'h5a);
    for (int k = 0; k < 4100; k++) send(~reference_word((16 * k) % 127));
    check(err_bits == 16'hffff && bits == 4100 * 16, $sformatf("saturation: %h errors in %0d bits", err_bits, bits));

    // RESET
    rst_n = 1'b0;
    #10;
    check(!locked && err_bits == 0 && bits == 0 && gen_word == 16'h207f, "asynchronous reset");
    rst_n = 1'b1;
    send(16'h1234);
    check(!locked && bits == 0, "no check before start");

    $display("tb_prbs7: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_prbs7 failed");
    $display("PASS tb_prbs7");
    $finish;
  end

endmodule
