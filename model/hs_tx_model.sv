// Transmitter from ser16to4 to tx_driver, for every DQ and the write strobe.
`timescale 1ps/1fs
module hs_tx_model #(
  parameter int NDQ = 16
) (
  input  logic                 clk,
  input  logic [NDQ-1:0][15:0] tx_d,
  input  logic                 ld_sync_n,
  input  logic                 oe,
  input  logic [3:0]           wdqs_e,
  input  logic                 pd,
  output logic                 wdqs_d = 1'b0  // WDQS at the DRAM pads, t above c
);

  import hs_model_pkg::*;

  // The word that hs_ctrl holds on tx_d before clk rise m crosses the driver input of bit b at
  //   T(m) + SLOT_DELAY + tx_delay + b UI + position[b mod 4] + (rise or fall) + short_run + skew[i]
  // where short_run applies to an edge that ends a single-UI bit.
  localparam real SLOT_DELAY = 1750.0;          // mux slot of bit 0 after the clk rise that takes the word

  real tx_delay, rise, fall, short_run, wdqs_delay;
  real position [4];
  real skew [NDQ];
  bit  last [NDQ + 1];                          // the strobe is line NDQ
  int  run [NDQ + 1];

  initial begin
    tx_delay = ps("tx_delay");
    rise = ps("tx_rise");
    fall = ps("tx_fall");
    short_run = ps("tx_short_run");
    wdqs_delay = ps("wdqs_channel_delay");
    for (int p = 0; p < 4; p++) position[p] = indexed("tx_position", p) * SECOND;
    for (int i = 0; i < NDQ; i++) skew[i] = indexed("tx_skew", i) * SECOND;
    foreach (last[i]) begin
      last[i] = 1'b0;
      run[i] = 16;
    end
  end

  // driver input crossing of bit b from the word's start, before the DQ's own skew
  function automatic real edge_time(int b, bit value, bit single, real start);
    return start + b * UI + position[b % 4] + (value ? rise : fall) + (single ? short_run : 0.0);
  endfunction

  function automatic real crossing(int line, int b, bit value, real start);
    real at;
    at = edge_time(b, value, run[line] == 1, start);
    return line < NDQ ? at + skew[line] : at;
  endfunction

  task automatic strobe_edge(real at, bit value);
    fork
      begin
        if (at < $realtime) $fatal(1, "%m: an edge scheduled %.3f ps in the past", $realtime - at);
        #(at - $realtime);
        wdqs_d = value;
      end
    join_none
  endtask

  always @(posedge clk) begin
    real start;
    bit  value;
    start = $realtime + SLOT_DELAY + tx_delay;
    if (oe && !pd && ld_sync_n)
      for (int b = 0; b < 16; b++) begin
        for (int i = 0; i < NDQ; i++) begin
          value = tx_d[i][b];
          if (value != last[i]) begin
            hs_channel::drive(hs_channel::WRITE, i, crossing(i, b, value, start), value);
            run[i] = 0;
          end
          last[i] = value;
          run[i]++;
        end
        value = wdqs_e[b / 4] && (b % 2 == 0);
        if (value != last[NDQ]) begin
          strobe_edge(crossing(NDQ, b, value, start) + wdqs_delay, value);
          run[NDQ] = 0;
        end
        last[NDQ] = value;
        run[NDQ]++;
      end
  end

endmodule
