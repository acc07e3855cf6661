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

  // Slicer k of DQ i decides on its host pad against rck_k's 50 % crossing at that DQ (rck_skew[i]
  // after the strobe path's own figure): a rising input is taken when it crosses before the crossing
  // plus aperture_rise, a falling one before the crossing plus aperture_fall. The latch shows the
  // decision `resolve` after the crossing. offset[i][k] is the slicer's input offset.
  real aperture_rise, aperture_fall, resolve;
  real rck_skew [NDQ];
  real offset [NDQ][4];
  int  log = 0;                                 // a bench's margin file, 0 for none

  initial begin
    aperture_rise = ps("slicer_aperture_rise");
    aperture_fall = ps("slicer_aperture_fall");
    resolve = ps("slicer_resolve");
    for (int i = 0; i < NDQ; i++) begin
      rck_skew[i] = indexed("rck_skew", i) * SECOND;
      for (int k = 0; k < 4; k++) offset[i][k] = get($sformatf("slicer_offset_%0d_%0d", i, k));
    end
    q = '0;
  end

  function automatic bit above(int i, int k, real at);
    return hs_channel::pad(hs_channel::READ, i, at) > vref + offset[i][k];
  endfunction

  // Between the two instants the slicer keeps the level whose edge it still takes: low when falling
  // edges are taken later than rising ones, high otherwise.
  function automatic bit decide(int i, int k, real clock);
    bit rising, falling;
    if (!vref_ready) return 1'b0;
    rising = above(i, k, clock + aperture_rise);
    falling = above(i, k, clock + aperture_fall);
    return aperture_rise <= aperture_fall ? rising & falling : rising | falling;
  endfunction

  // distance the rck crossing can move, earlier or later, before the decision changes
  localparam real SCAN = 0.25;                  // ps

  function automatic real reach(int i, int k, real clock, real direction);
    bit first;
    first = decide(i, k, clock);
    for (real distance = SCAN; distance <= UI; distance += SCAN)
      if (decide(i, k, clock + direction * distance) != first) return distance;
    return UI;
  endfunction

  // the margin file's time is the rck crossing plus the mean aperture
  task automatic slice(int k);
    real now, clock;
    logic [NDQ-1:0] decision;
    now = $realtime;
    for (int i = 0; i < NDQ; i++) decision[i] = decide(i, k, now + rck_skew[i]);
    if (log != 0)
      for (int i = 0; i < NDQ; i++) begin
        clock = now + rck_skew[i];
        $fdisplay(log, "sample %0d %0d %.3f %0d %.2f %.2f", i, k, clock + (aperture_rise + aperture_fall) / 2.0, decision[i],
                  reach(i, k, clock, -1.0), reach(i, k, clock, 1.0));
      end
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
