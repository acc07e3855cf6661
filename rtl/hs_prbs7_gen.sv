// PRBS7 (x^7 + x^6 + 1) word generator, sixteen bits a word, word[0] sent first.
module hs_prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        seed_load,
  input  logic [6:0]  seed,
  input  logic        en,
  output logic [15:0] word
);

  // A seed sends seed[6], seed[5], ..., seed[0] first, and every later bit
  // is the XOR of the bits seven and six places before it.
  function automatic logic [15:0] prbs_word(input logic [6:0] state);
    logic [6:0] s;
    s = state;
    for (int i = 0; i < 16; i++) begin
      prbs_word[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
  endfunction

  function automatic logic [6:0] prbs_next(input logic [6:0] state);
    logic [6:0] s;
    s = state;
    for (int i = 0; i < 16; i++)
      s = {s[5:0], s[6] ^ s[5]};
    return s;
  endfunction

  localparam logic [6:0] RESET_SEED = 7'h7f;

  logic [6:0] state;  // next seven bits after word, s[6] first

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word  <= prbs_word(RESET_SEED);
      state <= prbs_next(RESET_SEED);
    end else if (seed_load) begin
      word  <= prbs_word(seed);
      state <= prbs_next(seed);
    end else if (en) begin
      word  <= prbs_word(state);
      state <= prbs_next(state);
    end

endmodule
