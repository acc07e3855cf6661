// Eight-word FIFO from the deserialisers' wclk to the word clock, with Gray pointers.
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
  output logic             overflow,     // more than eight words written and not read
  output logic [WIDTH-1:0] rdata
);

  localparam int DEPTH = 8;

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

  logic [WIDTH-1:0] memory [DEPTH];

  // WRITE SIDE
  // hs_deser loads word k at rck0 rise 10 + 4k and wclk rises at rck0 rises 0, 4, 8, ...,
  // so the fourth wclk rise takes word 0 and every later rise the next word. The last
  // word of a burst is taken on the last wclk rise that the postamble gives.
  logic [1:0] wclk_rises;
  logic [3:0] write_binary;
  logic [3:0] write_gray;

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wclk_rises   <= '0;
      write_binary <= '0;
      write_gray   <= '0;
    end else if (wclk_rises != 2'd3)
      wclk_rises <= wclk_rises + 2'd1;
    else begin
      write_binary <= write_binary + 4'd1;
      write_gray   <= to_gray(write_binary + 4'd1);
    end

  always_ff @(posedge wclk)
    if (wclk_rises == 2'd3)
      memory[write_binary[2:0]] <= wdata;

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
  assign level = from_gray(write_gray_sync) - read_binary;
  assign rdata = memory[read_binary[2:0]];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_binary <= '0;
      overflow    <= 1'b0;
    end else if (clear) begin
      read_binary <= '0;
      overflow    <= 1'b0;
    end else begin
      if (pop && !empty)
        read_binary <= read_binary + 4'd1;
      if (level > 4'(DEPTH))
        overflow <= 1'b1;
    end

endmodule
