// Idle entry after the burst in flight, and the wake time before the next command.
module hs_idle #(
  parameter int WAKE = 8          // word clocks: bias awake and Vref settled, 10 ns each, rounded up
) (
  input  logic clk,
  input  logic rst_n,
  input  logic idle_enter,
  input  logic idle_leave,
  input  logic free,              // no burst in flight and no command waiting
  output logic pd,
  output logic asleep,            // idle requested or entered: commands are refused
  output logic hold,              // no command is taken
  output logic idle               // status[7]
);

  typedef enum logic [1:0] {AWAKE, ENTERING, SLEEPING, WAKING} state_t;

  state_t     state;
  logic [7:0] wake_count;

  assign asleep = state == ENTERING || state == SLEEPING;
  assign hold   = state == SLEEPING || state == WAKING;
  assign idle   = state != AWAKE;

  // The slice also wakes after reset, so that the first command meets settled bias and Vref.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= WAKING;
      wake_count <= 8'(WAKE - 1);
      pd         <= 1'b0;
    end else
      case (state)
        AWAKE:
          if (idle_enter)
            state <= ENTERING;

        ENTERING:
          if (idle_leave)
            state <= AWAKE;
          else if (free) begin
            state <= SLEEPING;
            pd    <= 1'b1;
          end

        SLEEPING:
          if (idle_leave) begin
            state      <= WAKING;
            wake_count <= 8'(WAKE - 1);
            pd         <= 1'b0;
          end

        default:
          if (idle_enter)
            state <= ENTERING;
          else if (wake_count <= 8'd1)
            state <= AWAKE;
          else
            wake_count <= wake_count - 8'd1;
      endcase

endmodule
