// Writes hs_prbs7_gen words from a seed, one hex word a line, for a transmit data file.
`timescale 1ps/1fs
module gen_words;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        seed_load = 1'b0;
  logic [6:0]  seed = '0;
  logic        en = 1'b0;
  logic [15:0] word;

  hs_prbs7_gen generator (
    .clk(clk), .rst_n(rst_n), .seed_load(seed_load), .seed(seed), .en(en), .word(word)
  );

  logic [31:0] seed_arg;
  int          words;
  string       out_name;
  int          out;

  task automatic tick;
    #1000 clk = 1'b1;
    #1000 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("seed=%h", seed_arg)) $fatal(1, "gen_words: +seed=<hex> missing");
    if (!$value$plusargs("words=%d", words)) $fatal(1, "gen_words: +words=<n> missing");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "gen_words: +out=<file> missing");
    if (seed_arg == 0 || seed_arg > 32'h7f) $fatal(1, "gen_words: seed %0h is not 1..7f", seed_arg);
    if (words <= 0) $fatal(1, "gen_words: +words=%0d is not positive", words);
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "gen_words: cannot open %s", out_name);

    rst_n = 1'b0;
    #500 rst_n = 1'b1;
    seed      = seed_arg[6:0];
    seed_load = 1'b1;
    tick();
    seed_load = 1'b0;
    en        = 1'b1;
    for (int k = 0; k < words; k++) begin
      $fdisplay(out, "%04h", word);
      tick();
    end
    $fclose(out);
    $finish;
  end

endmodule
