// Five-word FIFO from the deserialisers' rck0 to the word clock, with Gray pointers.
module hs_rx_fifo #(
  parameter int WIDTH = 256
) (
  // RCK0 SIDE
  input  logic             rck0,
  input  logic             wrst_n,       // rck domain reset, released inside the static preamble
  input  logic [WIDTH-1:0] wdata,        // hs_deser's words, unregistered

  // WORD CLOCK SIDE
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,        // with wrst_n low, empties the read side
  input  logic             pop,
  output logic             empty,
  output logic             overflow,     // more than five words written and not read
  output logic [WIDTH-1:0] rdata
);

  // DEPTH
  // Counted from the edge that samples rd_cmd, word k goes into its slot at 13 ns + 2k ns + d, d
  // being the strobe path delay from the pads to rck0, and hs_ctrl reads it 11 + k clocks after
  // that edge, at 22 ns + 2k ns. Word k + 5 lands in the same slot at 23 ns + 2k ns + d, at least a
  // word clock after the read, so five slots serve every d from 0 up, where four would not. A
  // written word is readable at most three clocks (6 ns) after its write, so 11 clocks serve d
  // below 3 ns less the pointer's clock-to-output, and 10 would serve it only below 1 ns. The
  // slips reach the first data bit for d up to 9 UI (1.125 ns), the bound that both must serve.
  localparam int DEPTH = 5;

  // Pointers count through the binary values 0 to 4 and 11 to 15. Their Gray codes form a cycle
  // of ten in which each step, the jump from 4 to 11 and the wrap from 15 to 0 included,
  // changes one bit, as the synchroniser needs.
  localparam logic [3:0] JUMP = 4'(16 - DEPTH);

  function automatic logic [3:0] next_pointer(input logic [3:0] pointer);
    return (pointer == 4'(DEPTH - 1)) ? JUMP : pointer + 4'd1;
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

  // position 0 to 9 in the cycle
  function automatic logic [3:0] position(input logic [3:0] pointer);
    return pointer[3] ? pointer - 4'(16 - 2 * DEPTH) : pointer;
  endfunction

  function automatic logic [2:0] slot(input logic [3:0] pointer);
    return pointer[3] ? 3'(pointer - JUMP) : pointer[2:0];
  endfunction

  logic [WIDTH-1:0] memory [DEPTH];

  // WRITE SIDE
  // hs_deser completes word k for rck0 rise 10 + 4k and keeps it only until the next rise, so the
  // slot takes it on that rise and is the word's first register. rise repeats hs_deser's count.
  // write_slot is the one-hot slot that the next rck0 rise writes, high only in the cycle before
  // such a rise, and write_keep its complement, both registered. Each bit of a word then takes new
  // data or keeps its own through one AND-OR gate, with no decode between the pointer and the bits.
  logic [3:0]       rise;              // rck0 rises since release, wraps 11 to 8
  logic [3:0]       write_binary;
  logic [3:0]       write_gray;
  logic [DEPTH-1:0] write_slot;
  logic [DEPTH-1:0] write_keep;

  always_ff @(posedge rck0 or negedge wrst_n)
    if (!wrst_n) begin
      rise         <= '0;
      write_binary <= '0;
      write_gray   <= '0;
      write_slot   <= '0;
      write_keep   <= '1;
    end else begin
      rise <= (rise == 4'd11) ? 4'd8 : rise + 4'd1;
      if (rise == 4'd9) begin
        write_slot <= DEPTH'(1) << slot(write_binary);
        write_keep <= ~(DEPTH'(1) << slot(write_binary));
      end else begin
        write_slot <= '0;
        write_keep <= '1;
      end
      if (rise == 4'd10) begin
        write_binary <= next_pointer(write_binary);
        write_gray   <= to_gray(next_pointer(write_binary));
      end
    end

  for (genvar k = 0; k < DEPTH; k++) begin : word
    always_ff @(posedge rck0)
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
                 : position(from_gray(write_gray_sync)) + 4'(2 * DEPTH) - position(read_binary);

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
