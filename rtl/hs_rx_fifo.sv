// Six-word FIFO from the deserialisers' wclk to the word clock, with Gray pointers.
module hs_rx_fifo #(
  parameter int WIDTH = 256
) (
  // WCLK SIDE
  input  logic             wclk,
  input  logic             wrst_n,       // rck domain reset, released inside the static preamble
  input  logic [WIDTH-1:0] wdata,

  // WORD CLOCK SIDE
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,        // with wrst_n low, empties the read side
  input  logic             pop,
  output logic             empty,
  output logic             overflow,     // more than six words written and not read
  output logic [WIDTH-1:0] rdata
);

  // DEPTH
  // hs_deser writes word k 14 ns plus the strobe path delay d after the edge that samples rd_cmd,
  // and hs_ctrl reads it at that edge plus 12 clocks, 24 ns, so each word waits 10 ns less d and
  // at most five words are held at once. The sixth keeps a word clock of margin before word k + 6
  // lands on the slot that clk is still reading. The crossing needs no more: a word is readable
  // at most three clocks (6 ns) after its write, so the fixed latency holds for d up to 4 ns.
  localparam int DEPTH = 6;

  // Pointers count through the binary values 0 to 5 and 10 to 15. Their Gray codes form a cycle
  // of twelve in which each step, the jump from 5 to 10 and the wrap from 15 to 0 included,
  // changes one bit, as the synchroniser needs.
  function automatic logic [3:0] next_pointer(input logic [3:0] pointer);
    return (pointer == 4'd5) ? 4'd10 : pointer + 4'd1;
  endfunction

  function automatic logic [3:0] to_gray(input logic [3:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] gray);
    logic [3:0] binary;
    binary[3] = gray[3];
    for (int i = 2; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // position 0 to 11 in the cycle
  function automatic logic [3:0] position(input logic [3:0] pointer);
    return pointer[3] ? pointer - 4'd4 : pointer;
  endfunction

  function automatic logic [2:0] slot(input logic [3:0] pointer);
    return pointer[3] ? 3'(pointer - 4'd10) : pointer[2:0];
  endfunction

  logic [WIDTH-1:0] memory [DEPTH];

  // WRITE SIDE
  // hs_deser loads word k at rck0 rise 10 + 4k and wclk rises at rck0 rises 0, 4, 8, ...,
  // so the fourth wclk rise takes word 0 and every later rise the next word. The last
  // word of a burst is taken on the last wclk rise that the postamble gives.
  // write_slot is the one-hot slot that the next wclk rise writes, zero until the fourth rise, and
  // write_keep its complement, both registered. Each bit of a word then takes new data or keeps its
  // own through one AND-OR gate, with no decode between the pointer and the 256 bits.
  logic [1:0]       wclk_rises;
  logic [3:0]       write_binary;
  logic [3:0]       write_gray;
  logic [DEPTH-1:0] write_slot;
  logic [DEPTH-1:0] write_keep;

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wclk_rises   <= '0;
      write_binary <= '0;
      write_gray   <= '0;
      write_slot   <= '0;
      write_keep   <= '1;
    end else if (wclk_rises != 2'd3) begin
      wclk_rises <= wclk_rises + 2'd1;
      if (wclk_rises == 2'd2) begin
        write_slot <= DEPTH'(1);
        write_keep <= ~DEPTH'(1);
      end
    end else begin
      write_binary <= next_pointer(write_binary);
      write_gray   <= to_gray(next_pointer(write_binary));
      write_slot   <= {write_slot[DEPTH-2:0], write_slot[DEPTH-1]};
      write_keep   <= {write_keep[DEPTH-2:0], write_keep[DEPTH-1]};
    end

  for (genvar k = 0; k < DEPTH; k++) begin : word
    always_ff @(posedge wclk)
      memory[k] <= ({WIDTH{write_slot[k]}} & wdata) | ({WIDTH{write_keep[k]}} & memory[k]);
  end

  // SYNCHRONISER
  logic [3:0] write_gray_meta;
  logic [3:0] write_gray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
    end else if (clear) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
    end

  // READ SIDE
  logic [3:0] read_binary;
  logic [3:0] level;

  assign empty = to_gray(read_binary) == write_gray_sync;
  assign level = (position(from_gray(write_gray_sync)) >= position(read_binary))
                 ? position(from_gray(write_gray_sync)) - position(read_binary)
                 : position(from_gray(write_gray_sync)) + 4'd12 - position(read_binary);
  // READ MUX
  // An AND-OR over one-hot selects, one select a word.
  logic [2:0] read_slot;

  assign read_slot = slot(read_binary);

  always_comb begin
    rdata = '0;
    for (int k = 0; k < DEPTH; k++)
      rdata |= {WIDTH{read_slot == 3'(k)}} & memory[k];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_binary <= '0;
      overflow    <= 1'b0;
    end else if (clear) begin
      read_binary <= '0;
      overflow    <= 1'b0;
    end else begin
      if (pop && !empty)
        read_binary <= next_pointer(read_binary);
      if (level > 4'(DEPTH))
        overflow <= 1'b1;
    end

endmodule
