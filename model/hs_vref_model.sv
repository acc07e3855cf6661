// Vref DAC: the level measured at every code, ready a settling time after pd falls.
`timescale 1ps/1fs
module hs_vref_model (
  input  logic       pd,
  input  logic [5:0] vref_code,
  output real        vref,
  output logic       ready
);

  import hs_model_pkg::*;

  real level [64];
  real settle;
  int  generation = 0;

  initial begin
    for (int code = 0; code < 64; code++) level[code] = indexed("vref_level", code);
    settle = ps("vref_settle");
    ready = 1'b0;
  end

  always_comb vref = level[vref_code];

  always @(pd) begin
    generation++;
    ready = 1'b0;
    if (!pd)
      fork
        begin
          automatic int issued = generation;
          #(settle);
          if (issued == generation) ready = 1'b1;
        end
      join_none
  end

endmodule
