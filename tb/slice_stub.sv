// Ideal receive side and DRAM for testbenches of hs_ctrl: eyes with known edges in delay codes.
`timescale 1ps/1fs
module slice_stub #(
  parameter int NDQ = 16
) (
  input  logic                 clk,
  input  logic                 rd_cmd,
  input  logic [7:0]           length,       // words of the burst in flight
  input  logic                 train,        // training burst: DRAM uses the training seed
  input  logic [7:0]           dly_code,
  input  logic [5:0]           vref_code,
  input  logic                 div_rst,
  input  logic                 rx_en,
  input  logic                 pd,
  output logic [NDQ-1:0][3:0]  q,
  output logic                 rck0,
  output logic                 rck90,
  output logic                 rck180,
  output logic                 rck270
);

  localparam realtime UI     = 125.0;
  localparam realtime WORD   = 2000.0;
  localparam realtime STEP   = 2.0;    // a delay code
  localparam realtime LATCH  = 60.0;   // slicer decision after its rck rise
  localparam int      PRE    = 8;      // toggling preamble edges
  localparam int      POST   = 32;     // postamble edges
  localparam logic [6:0] TRAIN_SEED = 7'h7f;

  // BENCH SETTINGS
  bit         mute = 1'b0;             // the DRAM never answers
  int         mute_code = -1;          // the next training burst at this delay code goes unanswered
  realtime    delay_zero = 100.5;      // strobe path delay at code 0, eye edges fall between codes
  logic [6:0] read_seed = 7'h2b;
  int         offset [NDQ];            // extra UI of data delay a DQ, the first-bit position moves
  realtime    skew [NDQ];              // data skew a DQ
  int         vref_low [NDQ];
  int         vref_high [NDQ];
  realtime    blur = 20.0;             // a sample this close to a bit edge is wrong
  int         bursts = 0;
  int         lost_bursts = 0;
  int         dropped_edges = 0;       // strobe edges that met div2 in reset or the receiver off

  initial begin
    int value;
    if ($test$plusargs("dram_mute")) mute = 1'b1;
    if ($value$plusargs("read_seed=%h", value)) read_seed = 7'(value);
    for (int i = 0; i < NDQ; i++) begin
      skew[i]      = real'(i);
      offset[i]    = 0;
      vref_low[i]  = 10 + i % 3;
      vref_high[i] = 50 - i % 2;
    end
    if ($value$plusargs("offset_seed=%d", value))
      for (int i = 0; i < NDQ; i++)
        offset[i] = (value * 7 + i * 5) % 5;
  end

  // RCK IN RESET
  // div2 held in reset keeps rck0 and rck90 low, rck180 and rck270 high.
  logic [3:0] rck = 4'b1100;
  assign {rck270, rck180, rck90, rck0} = rck;

  always @(posedge div_rst) rck = 4'b1100;

  // PRBS7 BITS OF A BURST
  logic data [NDQ][4096];

  task automatic make_data(input logic [6:0] seed_base, input int bit_count);
    for (int i = 0; i < NDQ; i++) begin
      logic [6:0] s;
      s = seed_base ^ 7'(i);
      for (int b = 0; b < bit_count; b++) begin
        data[i][b] = s[6];
        s = {s[5:0], s[6] ^ s[5]};
      end
    end
  endtask

  function automatic logic decision(input int i, input realtime t, input realtime burst_start, input int bit_count);
    realtime position;
    int      b;
    realtime fraction;
    if (32'(vref_code) < vref_low[i] || 32'(vref_code) > vref_high[i])
      return 1'b1;
    position = (t - burst_start - skew[i]) / UI - real'(PRE + offset[i]);
    b        = $rtoi($floor(position));
    fraction = (position - real'(b)) * UI;
    if (b < 0 || b >= bit_count)
      return 1'b0;
    if (fraction < blur || fraction > UI - blur)
      return !data[i][b];
    return data[i][b];
  endfunction

  // READ BURSTS
  logic [4*NDQ-1:0] decisions = '0;
  assign q = decisions;

  initial begin
    forever begin
      @(posedge clk);
      if (rd_cmd && train && int'(dly_code) == mute_code) begin
        mute_code = -1;
        lost_bursts++;
      end else if (rd_cmd && !mute) begin
        realtime start;
        realtime delay;
        int      edges;
        int      bit_count;
        bursts++;
        bit_count = 16 * int'(length);
        make_data(train ? TRAIN_SEED : read_seed, bit_count);
        start = $realtime + 4 * WORD;
        delay = delay_zero + STEP * real'(dly_code);
        edges = PRE + bit_count + POST;
        #(start + delay - $realtime);
        for (int e = 0; e < edges; e++) begin
          int k;
          k = e % 4;
          if (div_rst || !rx_en || pd)
            dropped_edges++;
          else begin
            rck[k] = 1'b1;
            rck[(k + 2) % 4] = 1'b0;
          end
          #(LATCH);
          for (int i = 0; i < NDQ; i++)
            decisions[4 * i + k] = decision(i, $realtime - LATCH, start, bit_count);
          #(UI - LATCH);
        end
      end
    end
  end

endmodule
