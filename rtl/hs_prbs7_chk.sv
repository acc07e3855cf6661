// PRBS7 word checker, seeded at a burst start or self-locking on the received bits.
module hs_prbs7_chk #(
  // Both counts saturate at all ones. Training needs only whether any bit failed and how many
  // words came, so it instances the checker with an error flag and a short bit count.
  parameter int ERR_WIDTH  = 16,
  parameter int BITS_WIDTH = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode,      // 0 seeded, 1 self-locking
  input  logic [6:0]  seed,
  input  logic        start,
  input  logic        valid,
  input  logic [15:0] word,
  output logic [ERR_WIDTH-1:0]  err_bits,
  output logic [BITS_WIDTH-1:0] bits,
  output logic                  locked
);

  // same bit order as hs_prbs7_gen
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

  logic [6:0]  state;   // first seven bits expected next
  logic        armed;

  // START APPLIES IN ITS OWN CYCLE
  // A word valid together with start is the first word of the new check.
  logic [6:0]  base_state;
  logic        base_armed;
  logic        base_locked;
  logic [ERR_WIDTH-1:0]  base_err;
  logic [BITS_WIDTH-1:0] base_bits;

  assign base_state  = start ? seed : state;
  assign base_armed  = start | armed;
  assign base_locked = start ? !mode : locked;
  assign base_err    = start ? '0 : err_bits;
  assign base_bits   = start ? '0 : bits;

  // COMPARE
  localparam int SUM_WIDTH = (ERR_WIDTH > 5 ? ERR_WIDTH : 5) + 1;

  logic [15:0]           mismatch;
  logic [4:0]            mismatches;
  logic [SUM_WIDTH-1:0]  err_sum;
  logic                  err_full;
  logic [BITS_WIDTH:0]   bits_sum;
  logic [6:0]            received_state;

  assign mismatch       = word ^ prbs_word(base_state);
  assign mismatches     = 5'($countones(mismatch));
  assign err_sum        = SUM_WIDTH'(base_err) + SUM_WIDTH'(mismatches);
  assign err_full       = err_sum > SUM_WIDTH'({ERR_WIDTH{1'b1}});
  assign bits_sum       = {1'b0, base_bits} + (BITS_WIDTH + 1)'(16);
  assign received_state = {word[0], word[1], word[2], word[3], word[4], word[5], word[6]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= '0;
      armed    <= 1'b0;
      locked   <= 1'b0;
      err_bits <= '0;
      bits     <= '0;
    end else begin
      armed    <= base_armed;
      locked   <= base_locked;
      state    <= base_state;
      err_bits <= base_err;
      bits     <= base_bits;
      if (valid && base_armed) begin
        if (base_locked) begin
          state    <= prbs_next(base_state);
          err_bits <= err_full ? '1 : err_sum[ERR_WIDTH-1:0];
          bits     <= bits_sum[BITS_WIDTH] ? '1 : bits_sum[BITS_WIDTH-1:0];
        end else if (received_state != '0) begin
          // self-lock on the first word that is not the all-zero lock-up state
          state  <= prbs_next(received_state);
          locked <= 1'b1;
        end
      end
    end

endmodule
