// Assertions on hs_ctrl's codes, training bound and idle retention, bound into every instance.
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
  input logic                idle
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
  localparam int BURSTS = 192 + 16 + 64;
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

endmodule

bind hs_ctrl hs_ctrl_assert #(.NDQ(NDQ)) assertions (
  .clk(clk), .rst_n(rst_n), .dly_code(dly_code), .vref_code(vref_code), .slip_code(slip_code),
  .dly_shadow(regs.dly_shadow), .vref_shadow(regs.vref_shadow), .slip_shadow(regs.slip_shadow),
  .div_rst(div_rst), .rd_cmd(rd_cmd), .timeout(timeout), .train_start(train_start),
  .training(training), .train_done(train_done), .train_passed(train_passed),
  .idle_enter(idle_enter), .idle(idle)
);
