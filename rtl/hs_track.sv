// Delay tracking: probe reads near both edges of the trained window move DLY back towards its centre.
module hs_track (
  input  logic       clk,
  input  logic       rst_n,

  // SETTINGS
  input  logic       enable,
  input  logic [4:0] guard,           // codes kept inside each window edge
  input  logic [9:0] interval,        // units of 64 clocks from one pair's result to the next pair
  input  logic       restart,         // DLY or TRACK written, or training started
  input  logic       trained,
  input  logic       no_room,         // one clock: a passing training left DLY short of its room
  input  logic [7:0] window,          // W of the last passing training
  input  logic [7:0] dly,             // DLY's shadow

  // SLICE
  input  logic       slice_free,      // no burst in flight, no command waiting or written, not training
  input  logic       idle,            // idle requested, entered or waking

  // BURSTS
  output logic       probe_req,
  output logic [7:0] probe_dly,
  input  logic       burst_start,
  input  logic       burst_done,
  input  logic       probe_pass,      // verdict on the burst that just ended

  // RESULT
  output logic       dly_up,
  output logic       dly_down,
  output logic       lost,            // both probes of a pair failed
  output logic       blocked          // a move could not be made
);

  localparam logic [7:0] DLY_LAST = 8'd191;

  typedef enum logic [2:0] {COUNT, LATE_REQUEST, LATE_WAIT, EARLY_REQUEST, EARLY_WAIT} state_t;

  state_t      state;
  logic [15:0] clocks;
  logic        late_pass;

  // PROBE CODES
  // Each probe sits W / 2 - g codes from DLY, clamped to the delay line's range.
  logic [7:0] half;
  logic [7:0] reach;
  logic [8:0] late_sum;
  logic [7:0] late_code;
  logic [7:0] early_code;

  assign half       = window >> 1;
  assign reach      = half > 8'(guard) ? half - 8'(guard) : 8'd0;
  assign late_sum   = {1'b0, dly} + {1'b0, reach};
  assign late_code  = late_sum > {1'b0, DLY_LAST} ? DLY_LAST : late_sum[7:0];
  assign early_code = dly > reach ? dly - reach : 8'd0;

  // MOVES THAT CANNOT BE MADE
  // DLY at an end of the line with the probe beyond it failing. A probe clamped at an end is not
  // counted: it lies inside a window cut by that end, nearer DLY than the edge less the guard, and
  // ROOM keeps DLY clear of the end.
  logic stuck;

  // PAIR RESULT
  logic running;
  logic due;
  logic decide;                       // the pair's second probe has ended

  assign running   = enable && trained && !idle && !restart;
  assign due       = clocks >= {interval, 6'b0};
  assign probe_req = running && (state == LATE_REQUEST || state == EARLY_REQUEST);
  assign decide    = running && state == EARLY_WAIT && burst_done;
  assign dly_down  = decide && !late_pass && probe_pass;
  assign dly_up    = decide && late_pass && !probe_pass;
  assign stuck     = (dly == '0 && !late_pass) || (dly == DLY_LAST && !probe_pass);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      blocked <= 1'b0;
    else if (restart)
      blocked <= 1'b0;
    else if (no_room || (decide && stuck))
      blocked <= 1'b1;

  // SEQUENCE
  // Leaving a pair abandons its first result. A probe burst already started runs to its end
  // in hs_ctrl, and its result is not used.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= COUNT;
      clocks    <= '0;
      late_pass <= 1'b0;
      probe_dly <= '0;
      lost      <= 1'b0;
    end else if (restart) begin
      state  <= COUNT;
      clocks <= '0;
      lost   <= 1'b0;
    end else if (!running) begin
      state  <= COUNT;
      clocks <= '0;
    end else
      case (state)
        COUNT:
          if (!due)
            clocks <= clocks + 16'd1;
          else if (slice_free) begin
            state     <= LATE_REQUEST;
            probe_dly <= late_code;
          end

        LATE_REQUEST:
          if (burst_start)
            state <= LATE_WAIT;

        LATE_WAIT:
          if (burst_done) begin
            state     <= EARLY_REQUEST;
            late_pass <= probe_pass;
            probe_dly <= early_code;
          end

        EARLY_REQUEST:
          if (burst_start)
            state <= EARLY_WAIT;

        EARLY_WAIT:
          if (burst_done) begin
            state  <= COUNT;
            clocks <= '0;
            if (!late_pass && !probe_pass)
              lost <= 1'b1;
          end

        default:
          state <= COUNT;
      endcase

endmodule
