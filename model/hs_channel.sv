// Interposer channel: pad voltages as the superposition of measured edge responses.
`timescale 1ps/1fs
package hs_channel;

  import hs_model_pkg::*;

  localparam int LINES = 16;
  localparam int READ = 0;                      // DRAM drives, host pad received
  localparam int WRITE = 1;                     // host drives, DRAM pad received
  localparam real KEEP = 20000.0;               // ps of settled history kept behind the present

  // EDGE RESPONSES
  // rise and fall: the receiving pad after one edge of the line's own driver, from a settled low or high.
  // coupled: the receiving pad of a quiet line after a rising edge of one neighbour at the same end.
  real rise [2][$];
  real fall [2][$];
  real coupled [2][$];
  real step;
  real horizon;
  bit  ready = 1'b0;

  // TRANSITIONS
  // Driver transitions a line, in time order; `base` is the level before the oldest one kept.
  real when [2][LINES][$];
  bit  level [2][LINES][$];
  bit  base [2][LINES];

  function automatic void setup();
    string names [2];
    if (ready) return;
    names = '{"read", "write"};
    for (int d = 0; d < 2; d++) begin
      rise[d] = read_table({"channel_", names[d], "_rise"});
      fall[d] = read_table({"channel_", names[d], "_fall"});
      coupled[d] = read_table({"channel_", names[d], "_coupled"});
    end
    step = ps("channel_step");
    horizon = step * (rise[READ].size() - 1);
    ready = 1'b1;
  endfunction

  function automatic real high(int d);
    return rise[d][rise[d].size() - 1];
  endfunction

  // a driver's input changes to `value` at time t (ps); repeated levels are dropped
  function automatic void drive(int d, int line, real t, bit value);
    int last;
    setup();
    last = level[d][line].size() - 1;
    if ((last < 0 && value == base[d][line]) || (last >= 0 && value == level[d][line][last])) return;
    if (last >= 0 && t < when[d][line][last])
      $fatal(1, "hs_channel: line %0d driven out of time order (%.1f ps after %.1f ps)", line, t, when[d][line][last]);
    when[d][line].push_back(t);
    level[d][line].push_back(value);
    while (when[d][line].size() > 1 && when[d][line][0] < $realtime - KEEP) begin
      base[d][line] = level[d][line][0];
      void'(when[d][line].pop_front());
      void'(level[d][line].pop_front());
    end
  endfunction

  // own line: settled level plus the response of every edge still inside the horizon
  function automatic real own(int d, int line, real t);
    real age, total;
    total = 0.0;
    for (int k = when[d][line].size() - 1; k >= 0; k--) begin
      age = t - when[d][line][k];
      if (age < 0.0) continue;
      if (age >= horizon) return total + (level[d][line][k] ? high(d) : 0.0);
      total += level[d][line][k] ? sample(rise[d], step, age) : sample(fall[d], step, age);
    end
    return total + (base[d][line] ? high(d) : 0.0);
  endfunction

  // neighbour: its edges couple into the victim and settle to nothing
  function automatic real crosstalk(int d, int line, real t);
    real age, total;
    total = 0.0;
    for (int k = when[d][line].size() - 1; k >= 0; k--) begin
      age = t - when[d][line][k];
      if (age < 0.0) continue;
      if (age >= horizon) break;
      total += (level[d][line][k] ? 1.0 : -1.0) * sample(coupled[d], step, age);
    end
    return total;
  endfunction

  // receiving pad of a line at time t (ps), its neighbours as aggressors
  function automatic real pad(int d, int line, real t);
    real total;
    setup();
    total = own(d, line, t);
    if (line > 0) total += crosstalk(d, line - 1, t);
    if (line < LINES - 1) total += crosstalk(d, line + 1, t);
    return total;
  endfunction

  function automatic void clear();
    for (int d = 0; d < 2; d++)
      for (int line = 0; line < LINES; line++) begin
        when[d][line].delete();
        level[d][line].delete();
        base[d][line] = 1'b0;
      end
  endfunction

endpackage
