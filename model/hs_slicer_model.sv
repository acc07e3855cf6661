// StrongARM slicers with SR latches: four a DQ, one on each rck phase.
`timescale 1ps/1fs
module hs_slicer_model #(
  parameter int NDQ = 16
) (
  input  logic                rck0,
  input  logic                rck90,
  input  logic                rck180,
  input  logic                rck270,
  input  real                 vref,
  input  logic                vref_ready,
  output logic [NDQ-1:0][3:0] q
);

  import hs_model_pkg::*;

  // Slicer k of DQ i samples its host pad `aperture` after rck_k crosses 50 % at that DQ
  // (rck_skew[i] after the strobe path's own figure) and its latch shows the decision
  // `resolve` after the same crossing. offset[i][k] is the slicer's input offset.
  real aperture, resolve;
  real rck_skew [NDQ];
  real offset [NDQ][4];
  int  log = 0;                                 // a bench's margin file, 0 for none

  initial begin
    aperture = ps("slicer_aperture");
    resolve = ps("slicer_resolve");
    for (int i = 0; i < NDQ; i++) begin
      rck_skew[i] = indexed("rck_skew", i) * SECOND;
      for (int k = 0; k < 4; k++) offset[i][k] = get($sformatf("slicer_offset_%0d_%0d", i, k));
    end
    q = '0;
  end

  function automatic bit decide(int i, int k, real at);
    if (!vref_ready) return 1'b0;
    return hs_channel::pad(hs_channel::READ, i, at) > vref + offset[i][k];
  endfunction

  // distance from a sampling instant to the nearest instant, earlier or later, that decides otherwise
  localparam real SCAN = 0.25;                  // ps

  function automatic real reach(int i, int k, real at, real direction);
    bit first;
    first = decide(i, k, at);
    for (real distance = SCAN; distance <= UI; distance += SCAN)
      if (decide(i, k, at + direction * distance) != first) return distance;
    return UI;
  endfunction

  task automatic slice(int k);
    real now;
    logic [NDQ-1:0] decision;
    now = $realtime;
    for (int i = 0; i < NDQ; i++) decision[i] = decide(i, k, now + rck_skew[i] + aperture);
    if (log != 0)
      for (int i = 0; i < NDQ; i++)
        $fdisplay(log, "sample %0d %0d %.3f %0d %.2f %.2f", i, k, now + rck_skew[i] + aperture, decision[i],
                  reach(i, k, now + rck_skew[i] + aperture, -1.0), reach(i, k, now + rck_skew[i] + aperture, 1.0));
    fork
      begin
        #(resolve);
        for (int i = 0; i < NDQ; i++) q[i][k] = decision[i];
      end
    join_none
  endtask

  always @(posedge rck0) slice(0);
  always @(posedge rck90) slice(1);
  always @(posedge rck180) slice(2);
  always @(posedge rck270) slice(3);

endmodule
