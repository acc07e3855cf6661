// DRAM end of the slice: read bursts on rd_cmd, and write bits latched on the received WDQS.
`timescale 1ps/1fs
module hs_dram_model #(
  parameter int NDQ = 16
) (
  input  logic clk,
  input  logic rd_cmd,
  input  logic wdqs_d,                          // WDQS at the DRAM pads, t above c
  output logic rdqs_h = 1'b0                    // RDQS at the host pads, t above c
);

  import hs_model_pkg::*;

  localparam int LATENCY = 4;                   // RL in word clocks
  localparam int PREAMBLE = 8;                  // toggling preamble, UI
  localparam int POSTAMBLE = 32;                // UI
  localparam int MAX_WORDS = 4096;

  // BENCH CONTROLS
  // A bench may set these by hierarchical reference between bursts.
  logic [6:0] read_seed = 7'h7f;                // training seed until a bench sets another
  logic [6:0] mission_seed = 7'h5a;             // +read_seed, for mission reads
  int         read_words = 4;                   // +read_words, 4 for training
  bit         mute = 1'b0;                      // +dram_mute=1: never answers

  // RECEIVED WRITES
  logic [NDQ-1:0][15:0] write_words [MAX_WORDS];
  int  write_count = 0;                         // words received
  int  write_frames = 0;                        // WDQS frames seen
  int  write_frame_errors = 0;                  // frames whose edge count is not 8 + 16 n + 8
  int  write_edges = 0;                         // edges of the frame in progress
  int  read_bursts = 0;
  int  log = 0;                                 // a bench's margin file, 0 for none

  real rdqs_delay, sample_delay, vdd;
  real last_edge = -1.0e9;
  logic wdqs_level = 1'b0;
  bit  frame_bits [NDQ][$];

  initial begin
    int words, seed;
    rdqs_delay = ps("rdqs_channel_delay");
    sample_delay = UI / 2.0;
    vdd = get("vdd");
    if ($value$plusargs("read_words=%d", words)) read_words = words;
    if ($value$plusargs("read_seed=%h", seed)) mission_seed = seed[6:0];
    if ($test$plusargs("dram_mute")) begin
      int value;
      void'($value$plusargs("dram_mute=%d", value));
      mute = (value != 0);
    end
  end

  // READ BURSTS
  // rd_cmd sampled on clk rise n sends the first preamble rise at T(n + 4) and bit b at
  // T(n + 4) + (8 + b) UI, with RDQS edge-aligned.
  task automatic strobe_edge(real at, bit value);
    fork
      begin
        if (at < $realtime) $fatal(1, "%m: an edge scheduled %.3f ps in the past", $realtime - at);
        #(at - $realtime);
        rdqs_h = value;
      end
    join_none
  endtask

  always @(posedge clk) begin
    if (rd_cmd && !mute) begin
      bit  bits [$];
      real start;
      int  edges;
      start = $realtime + LATENCY * WORD;
      edges = PREAMBLE + 16 * read_words + POSTAMBLE;
      for (int i = 0; i < NDQ; i++) begin
        prbs7(read_seed ^ 7'(i), 16 * read_words, bits);
        foreach (bits[b]) hs_channel::drive(hs_channel::READ, i, start + (PREAMBLE + b) * UI, bits[b]);
        hs_channel::drive(hs_channel::READ, i, start + (PREAMBLE + 16 * read_words) * UI, 1'b0);
      end
      for (int j = 0; j < edges; j++)
        strobe_edge(start + j * UI + rdqs_delay, (j % 2) == 0);
      if (log != 0) $fdisplay(log, "burst %.3f %02x %0d", start + PREAMBLE * UI, read_seed, read_words);
      read_bursts++;
    end
  end

  // WRITE CAPTURE
  // Each received WDQS edge latches every DQ 0.5 UI later. A frame is parked again when no edge
  // follows for 4 UI; its first 8 and last 8 edges are the preamble and postamble.
  // The block also wakes once at time zero with no change of level, so the level is checked.
  always @(wdqs_d)
    if (wdqs_d != wdqs_level) begin
      real now;
      wdqs_level = wdqs_d;
      now = $realtime;
      if (now - last_edge > 4.0 * UI) write_edges = 0;
      last_edge = now;
      write_edges++;
      for (int i = 0; i < NDQ; i++)
        frame_bits[i].push_back(hs_channel::pad(hs_channel::WRITE, i, now + sample_delay) > vdd / 2.0);
      fork
        begin
          automatic real edge_time = now;
          #(4.0 * UI);
          if (last_edge == edge_time) close_frame();
        end
      join_none
    end

  function automatic void close_frame();
    int data_bits;
    write_frames++;
    data_bits = frame_bits[0].size() - 16;
    if (data_bits < 16 || data_bits % 16 != 0) write_frame_errors++;
    for (int w = 0; w < data_bits / 16 && write_count < MAX_WORDS; w++) begin
      for (int i = 0; i < NDQ; i++)
        for (int b = 0; b < 16; b++)
          write_words[write_count][i][b] = frame_bits[i][8 + 16 * w + b];
      write_count++;
    end
    for (int i = 0; i < NDQ; i++) frame_bits[i].delete();
  endfunction

endmodule
