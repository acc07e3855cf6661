// Four slicer streams retimed onto rck0 and assembled into 16-bit words with a bit slip.
module hs_deser (
  input  logic        rck0,
  input  logic        rck90,
  input  logic        rck180,
  input  logic        rck270,
  input  logic        rst_n,
  input  logic [3:0]  q,
  input  logic [3:0]  slip,        // static while rck runs
  output logic [15:0] word,
  output logic        word_valid   // word is complete, for the next rck0 rise
);

  // Sample n is the one taken at the n-th rck rise after reset release,
  // counting rck0, rck90, rck180, rck270, rck0, ... from n = 0. Word k holds
  // samples 16k + slip to 16k + slip + 15, word[0] the earliest. It stands on
  // `word` in the rck0 cycle before rise 10 + 4k (the first rise after release
  // is rise 0), with word_valid high, and is not registered here: the register
  // that takes it on that rise is the receive FIFO's slot.

  // RETIME ON THE OPPOSITE PHASE
  logic capture0, capture1, capture2, capture3;

  always_ff @(posedge rck180 or negedge rst_n)
    if (!rst_n) capture0 <= 1'b0;
    else        capture0 <= q[0];

  always_ff @(posedge rck270 or negedge rst_n)
    if (!rst_n) capture1 <= 1'b0;
    else        capture1 <= q[1];

  always_ff @(posedge rck0 or negedge rst_n)
    if (!rst_n) capture2 <= 1'b0;
    else        capture2 <= q[2];

  always_ff @(posedge rck90 or negedge rst_n)
    if (!rst_n) capture3 <= 1'b0;
    else        capture3 <= q[3];

  // SAMPLE 1 ON RCK90
  // Sample 1 moves to rck90 before rck0, because rck270 to rck0 leaves 125 ps,
  // less than a flop and its setup at the slow corner.
  logic early1;

  always_ff @(posedge rck90 or negedge rst_n)
    if (!rst_n) early1 <= 1'b0;
    else        early1 <= capture1;

  // RCK0 DOMAIN
  // Samples 0 and 1 of a cycle wait in early0 and early1 so that all four of a
  // cycle enter together, two rck0 rises after that cycle began.
  logic       early0;
  logic [3:0] cycle;           // the four samples of a cycle, sample 0 in bit 0

  assign cycle = {capture3, capture2, early1, early0};

  // HISTORY
  // The samples enter the history already shifted by slip[1:0], each nibble
  // made from the previous cycle (in `last`) and the one entering, so that a
  // word is a 4:1 selection by slip[3:2]. The full 16:1 slip selection in front
  // of the FIFO slots' write left too little of the rck0 period at the slow corner.
  logic [3:0]  last;           // the previous cycle's samples
  logic [7:0]  pair;
  logic [27:0] history;        // history[0] the oldest, sample 4m + slip[1:0] for some m
  logic [3:0]  rise;           // rck0 rises since release, wraps 11 to 8

  assign pair = {cycle, last};

  always_ff @(posedge rck0 or negedge rst_n)
    if (!rst_n) begin
      early0     <= 1'b0;
      last       <= '0;
      history    <= '0;
      rise       <= '0;
      word_valid <= 1'b0;
    end else begin
      early0     <= capture0;
      last       <= cycle;
      history    <= {pair[{1'b0, slip[1:0]} +: 4], history[27:4]};
      rise       <= (rise == 4'd11) ? 4'd8 : rise + 4'd1;
      word_valid <= (rise == 4'd9);
    end

  assign word = history[{1'b0, slip[3:2], 2'b00} +: 16];

endmodule
