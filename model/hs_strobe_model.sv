// Read strobe path: strobe_amp, delay line, divide-by-2 and rck buffers.
`timescale 1ps/1fs
module hs_strobe_model (
  input  logic       rdqs_h,                    // RDQS at the host pads, t above c
  input  logic       rx_en,
  input  logic       pd,
  input  logic       div_rst,
  input  logic [7:0] dly_code,
  output logic       rck0,
  output logic       rck90,
  output logic       rck180,
  output logic       rck270
);

  import hs_model_pkg::*;

  localparam real PARK = 4.0 * UI;              // a longer gap between edges parks the strobe

  // DELAY AT EACH CODE
  // delay[k][m] runs from the RDQS crossing at the host pads to rck_k rising, at code codes[m] on a
  // steadily toggling strobe; codes between the measured ones are interpolated.
  int  codes [$];
  real delay [4][$];
  real first_edge;                              // extra delay of the first edge after a park
  bit  park_state;                              // +div2_park: the divider's state when the strobe stops

  bit  state;                                   // divider flop A: 0 makes the next rise rck0
  bit  reset_since_stop = 1'b1;
  int  generation = 0;
  real last_edge = -1.0e9;

  initial begin
    int count, value;
    count = int'(get("strobe_codes"));
    for (int m = 0; m < count; m++) begin
      codes.push_back(int'(indexed("strobe_code", m)));
      for (int k = 0; k < 4; k++)
        delay[k].push_back(get($sformatf("strobe_delay_%0d_%0d", k, m)) * SECOND);
    end
    for (int m = 1; m < count; m++)
      if (codes[m] <= codes[m - 1]) $fatal(1, "hs_strobe_model: strobe codes out of order");
    first_edge = ps("strobe_first_edge");
    park_state = 1'b0;
    if ($value$plusargs("div2_park=%d", value)) park_state = (value != 0);
    state = 1'b0;
    {rck0, rck90, rck180, rck270} = 4'b0011;
  end

  function automatic real path_delay(int k, int code);
    int m;
    if (code <= codes[0]) return delay[k][0];
    for (m = 1; m < codes.size() - 1 && codes[m] < code; m++);
    if (code >= codes[m]) return delay[k][m];
    return delay[k][m - 1] + (delay[k][m] - delay[k][m - 1]) * (code - codes[m - 1]) / (codes[m] - codes[m - 1]);
  endfunction

  // DIVIDER RESET
  // In reset rck0 and rck90 are low and rck180 and rck270 high; flop A makes the first rise rck0.
  always @(posedge div_rst) begin
    generation++;
    state = 1'b0;
    reset_since_stop = 1'b1;
    {rck0, rck90, rck180, rck270} = 4'b0011;
  end

  task automatic rck_edge(int k, real at, int issued);
    fork
      begin
        if (at < $realtime) $fatal(1, "%m: an edge scheduled %.3f ps in the past", $realtime - at);
        #(at - $realtime);
        if (issued == generation && !div_rst)
          case (k)
            0: begin rck0 = 1'b1; rck180 = 1'b0; end
            1: begin rck90 = 1'b1; rck270 = 1'b0; end
            2: begin rck180 = 1'b1; rck0 = 1'b0; end
            default: begin rck270 = 1'b1; rck90 = 1'b0; end
          endcase
      end
    join_none
  endtask

  // DIVIDER
  // A rise of rdqs_t moves flop A, a fall copies it into flop B. Without a reset since the strobe
  // last stopped, the divider starts from the state it held at the stop, which can be either.
  always @(rdqs_h) begin
    real now, extra;
    int  k;
    now = $realtime;
    extra = 0.0;
    if (now - last_edge > PARK) begin
      extra = first_edge;
      if (!reset_since_stop) state = park_state;
    end
    last_edge = now;
    if (rx_en && !pd && !div_rst) begin
      reset_since_stop = 1'b0;
      if (rdqs_h) begin
        k = state ? 2 : 0;
        state = !state;
      end else
        k = state ? 1 : 3;
      rck_edge(k, now + path_delay(k, int'(dly_code)) + extra, generation);
    end
  end

endmodule
