// Assertions on hs_ctrl's codes, training bound, idle retention and tracking, bound into every instance.
module hs_ctrl_assert #(
  parameter int NDQ = 16,
  parameter int G = 4                             // clocks a burst adds to TIMEOUT
) (
  input logic                clk,
  input logic                rst_n,
  input logic [7:0]          dly_code,
  input logic [5:0]          vref_code,
  input logic [NDQ-1:0][3:0] slip_code,
  input logic [7:0]          dly_shadow,
  input logic [5:0]          vref_shadow,
  input logic [NDQ-1:0][3:0] slip_shadow,
  input logic                div_rst,
  input logic                rd_cmd,
  input logic [7:0]          timeout,
  input logic                train_start,
  input logic                training,
  input logic                train_done,
  input logic                train_passed,
  input logic                idle_enter,
  input logic                idle,
  input logic                dly_written,
  input logic                burst_start,
  input logic                burst_done,
  input logic                cmd_pending,
  input logic                cmd_write,
  input logic                track_enable,
  input logic                probe_req,
  input logic                track_decide,
  input logic                dly_up,
  input logic                dly_down
);

  int failures = 0;
  int trainings = 0;

  // CODES MOVE ONLY WITH THE STROBE PARKED
  assert property (@(posedge clk) disable iff (!rst_n)
      !$stable({dly_code, vref_code, slip_code}) |-> div_rst && $past(div_rst))
    else begin
      failures++;
      $display("ASSERTION codes moved outside the rck reset at %0t", $time);
    end

  // TRAINING BOUND
  // delay codes, step 1's retries, slips and Vref codes
  localparam int BURSTS = 192 + 8 + 16 + 64;
  int clocks;
  int bound;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clocks <= 0;
      bound  <= 0;
    end else if (train_start) begin
      clocks <= 0;
      bound  <= BURSTS * (int'(timeout) + G);
      trainings <= trainings + 1;
    end else if (training)
      clocks <= clocks + 1;

  assert property (@(posedge clk) disable iff (!rst_n) training |-> clocks <= bound)
    else begin
      failures++;
      $display("ASSERTION training past its bound of %0d clocks", bound);
    end

  // A FAILED TRAINING RESTORES THE CODES
  // The codes return to the registers on the third edge after the result, and the property
  // samples them on the fourth.
  logic [7:0]          dly_before;
  logic [5:0]          vref_before;
  logic [NDQ-1:0][3:0] slip_before;
  logic [2:0]          failed_ago;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dly_before  <= '0;
      vref_before <= '0;
      slip_before <= '0;
      failed_ago  <= '0;
    end else begin
      if (train_start) begin
        dly_before  <= dly_shadow;
        vref_before <= vref_shadow;
        slip_before <= slip_shadow;
      end
      failed_ago <= {failed_ago[1:0], train_done && !train_passed};
    end

  assert property (@(posedge clk) disable iff (!rst_n)
      failed_ago[2] |-> dly_code == dly_before && vref_code == vref_before && slip_code == slip_before
                        && dly_shadow == dly_before && vref_shadow == vref_before && slip_shadow == slip_before)
    else begin
      failures++;
      $display("ASSERTION codes after a failed training differ from their values before it");
    end

  // IDLE KEEPS THE CODES
  // From the accepted IDLE = 1 to the first read after the wake, the registers hold and the
  // first read starts with them applied.
  logic                window;
  logic [7:0]          dly_idle;
  logic [5:0]          vref_idle;
  logic [NDQ-1:0][3:0] slip_idle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window    <= 1'b0;
      dly_idle  <= '0;
      vref_idle <= '0;
      slip_idle <= '0;
    end else if (idle_enter && !window) begin
      window    <= 1'b1;
      dly_idle  <= dly_shadow;
      vref_idle <= vref_shadow;
      slip_idle <= slip_shadow;
    end else if (window && !idle && rd_cmd)
      window <= 1'b0;

  assert property (@(posedge clk) disable iff (!rst_n)
      window |-> dly_shadow == dly_idle && vref_shadow == vref_idle && slip_shadow == slip_idle)
    else begin
      failures++;
      $display("ASSERTION a code register moved between IDLE = 1 and the first read after it");
    end

  assert property (@(posedge clk) disable iff (!rst_n)
      window && !idle && rd_cmd |-> dly_code == dly_idle && vref_code == vref_idle && slip_code == slip_idle)
    else begin
      failures++;
      $display("ASSERTION the first read after idle starts with other codes");
    end

  // TRACKING MOVES DLY ONE CODE A PAIR
  // Outside a DLY write and a training's result, DLY's shadow moves only on a pair's result
  // clock, by one code.
  int probe_pairs = 0;
  int probe_bursts = 0;

  always_ff @(posedge clk)
    if (rst_n && track_decide) probe_pairs <= probe_pairs + 1;

  assert property (@(posedge clk) disable iff (!rst_n)
      dly_shadow != $past(dly_shadow) && !$past(dly_written) && !$past(train_done && train_passed)
      |-> $past(track_decide) && (dly_shadow == $past(dly_shadow) + 8'd1 || dly_shadow == $past(dly_shadow) - 8'd1))
    else begin
      failures++;
      $display("ASSERTION DLY moved from %0d to %0d outside a write, a training or one step of a probe pair",
               $past(dly_shadow), dly_shadow);
    end

  assert property (@(posedge clk) disable iff (!rst_n) dly_up || dly_down |-> track_decide && !(dly_up && dly_down))
    else begin
      failures++;
      $display("ASSERTION a tracking step outside a pair's result");
    end

  // NO PROBE STARTS WHILE A COMMAND WAITS
  // burst_start follows the edge that started a training-style burst, so the command state is
  // taken from that edge.
  logic probe_flight;
  logic behind_probe;
  int   waited;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      probe_flight <= 1'b0;
      behind_probe <= 1'b0;
      waited       <= 0;
    end else begin
      if (burst_start && !training) begin
        probe_flight <= 1'b1;
        probe_bursts <= probe_bursts + 1;
      end else if (burst_done)
        probe_flight <= 1'b0;
      if (!cmd_pending) begin
        waited       <= 0;
        behind_probe <= 1'b0;
      end else begin
        waited <= waited + 1;
        if (probe_flight) behind_probe <= 1'b1;
      end
    end

  assert property (@(posedge clk) disable iff (!rst_n)
      burst_start && !training |-> !$past(cmd_pending) && !$past(cmd_write))
    else begin
      failures++;
      $display("ASSERTION a probe started with a command waiting at %0t", $time);
    end

  // A command that waits behind a probe starts within TIMEOUT clocks of the edge that wrote it.
  assert property (@(posedge clk) disable iff (!rst_n) behind_probe && cmd_pending |-> waited < int'(timeout))
    else begin
      failures++;
      $display("ASSERTION a command waited %0d clocks behind a probe, TIMEOUT is %0d", waited, timeout);
    end

  // NOTHING WHEN DISABLED
  assert property (@(posedge clk) disable iff (!rst_n) !track_enable |-> !probe_req && !dly_up && !dly_down)
    else begin
      failures++;
      $display("ASSERTION tracking acted while disabled");
    end

  assert property (@(posedge clk) disable iff (!rst_n) burst_start && !training |-> $past(track_enable))
    else begin
      failures++;
      $display("ASSERTION a training read outside training with tracking disabled");
    end

endmodule

bind hs_ctrl hs_ctrl_assert #(.NDQ(NDQ)) assertions (
  .clk(clk), .rst_n(rst_n), .dly_code(dly_code), .vref_code(vref_code), .slip_code(slip_code),
  .dly_shadow(regs.dly_shadow), .vref_shadow(regs.vref_shadow), .slip_shadow(regs.slip_shadow),
  .div_rst(div_rst), .rd_cmd(rd_cmd), .timeout(timeout), .train_start(train_start),
  .training(training), .train_done(train_done), .train_passed(train_passed),
  .idle_enter(idle_enter), .idle(idle),
  .dly_written(reg_we && regs.accept && reg_addr == 5'd3), .burst_start(burst_start), .burst_done(burst_done),
  .cmd_pending(cmd_pending), .cmd_write(cmd_write), .track_enable(track_enable), .probe_req(probe_req),
  .track_decide(track.decide), .dly_up(dly_up), .dly_down(dly_down)
);
