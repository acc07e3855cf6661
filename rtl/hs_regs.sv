// Register file with range checks and shadow copies of the receive codes.
module hs_regs #(
  parameter int NDQ = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // REGISTER PORT
  input  logic                 reg_we,
  input  logic [4:0]           reg_addr,
  input  logic [15:0]          reg_wdata,
  output logic [15:0]          reg_rdata,     // the register at reg_addr
  input  logic [15:0]          status,

  // STATE THAT DECIDES A REFUSAL
  input  logic                 training,
  input  logic                 asleep,        // idle requested or entered
  input  logic                 idle,          // asleep or waking
  input  logic                 cmd_pending,

  // COMMANDS
  output logic                 cmd_write,     // one clock, accepted CMD write
  output logic                 cmd_dir,
  output logic [7:0]           cmd_length,
  output logic                 train_start,
  output logic                 idle_enter,
  output logic                 idle_leave,
  output logic                 refused,       // status[6]

  // SETTINGS
  output logic [7:0]           timeout,
  output logic                 track_enable,
  output logic [4:0]           track_guard,
  output logic [9:0]           track_interval,
  output logic                 track_restart, // one clock, DLY or TRACK written or training started
  output logic [6:0]           room,          // codes training keeps DLY from each end of the line
  input  logic                 track_lost,
  input  logic                 track_blocked,

  // TRACKING MOVES
  input  logic                 use_probe,     // the burst starting now is a tracking probe
  input  logic [7:0]           probe_dly,
  input  logic                 dly_up,
  input  logic                 dly_down,

  // CODES
  input  logic                 apply,         // rck domain held in reset, no burst in flight
  input  logic                 use_trial,     // training owns the codes
  input  logic [7:0]           trial_dly,
  input  logic [5:0]           trial_vref,
  input  logic [NDQ-1:0][3:0]  trial_slip,
  input  logic                 load_trained,  // trial codes are the training's result
  output logic [7:0]           dly_shadow,
  output logic [5:0]           vref_shadow,
  output logic [7:0]           dly_code,
  output logic [5:0]           vref_code,
  output logic [NDQ-1:0][3:0]  slip_code
);

  // TRIM_SEL (12), TRIM_DATA (13) and ZQ (14) are kept for the per-slicer trims and the driver's
  // calibration. Until those are built a write to them is refused and they read 0.
  localparam logic [4:0] ADDR_CMD     = 5'd0;
  localparam logic [4:0] ADDR_TRAIN   = 5'd1;
  localparam logic [4:0] ADDR_IDLE    = 5'd2;
  localparam logic [4:0] ADDR_DLY     = 5'd3;
  localparam logic [4:0] ADDR_VREF    = 5'd4;
  localparam logic [4:0] ADDR_TIMEOUT = 5'd5;
  localparam logic [4:0] ADDR_TRACK   = 5'd6;
  localparam logic [4:0] ADDR_STATUS2 = 5'd7;
  localparam logic [4:0] ADDR_SLIP0   = 5'd8;
  localparam logic [4:0] ADDR_ROOM    = 5'd15;
  localparam logic [4:0] ADDR_STATUS  = 5'd16;

  localparam logic [7:0] DLY_LAST    = 8'd191;

  logic [NDQ-1:0][3:0] slip_shadow;
  localparam logic [7:0] TIMEOUT_MIN = 8'd16;
  localparam logic [6:0] ROOM_MAX    = 7'd95;    // more leaves no code between the two ends' room

  // ACCEPTANCE
  // Code writes are refused during training and idle as well, so that a failed training
  // restores exactly the codes it found and idle never moves a code.
  logic slip_addr;
  logic accept;
  logic field_clear;            // no bit set above the register's field
  logic range_ok;
  logic state_ok;

  assign slip_addr = reg_addr[4:2] == ADDR_SLIP0[4:2] && 32'(reg_addr[1:0]) * 4 < NDQ;

  assign field_clear = reg_addr == ADDR_CMD                                  ? reg_wdata[15:9] == '0
                     : reg_addr == ADDR_TRAIN || reg_addr == ADDR_IDLE      ? reg_wdata[15:1] == '0
                     : reg_addr == ADDR_VREF                                 ? reg_wdata[15:6] == '0
                     : reg_addr == ADDR_ROOM                                 ? reg_wdata[15:7] == '0
                     : reg_addr == ADDR_DLY || reg_addr == ADDR_TIMEOUT     ? reg_wdata[15:8] == '0
                     : 1'b1;

  assign range_ok = reg_addr == ADDR_CMD     ? reg_wdata[8:1] != '0
                  : reg_addr == ADDR_DLY     ? reg_wdata[7:0] <= DLY_LAST
                  : reg_addr == ADDR_TIMEOUT ? reg_wdata[7:0] >= TIMEOUT_MIN
                  : reg_addr == ADDR_TRACK   ? reg_wdata[5:1] != '0 && reg_wdata[15:6] != '0
                  : reg_addr == ADDR_ROOM    ? reg_wdata[6:0] <= ROOM_MAX
                  : reg_addr == ADDR_TRAIN || reg_addr == ADDR_IDLE || reg_addr == ADDR_VREF || slip_addr;

  assign state_ok = reg_addr == ADDR_CMD     ? !training && !asleep && !cmd_pending
                  : reg_addr == ADDR_TRAIN   ? !reg_wdata[0] || (!training && !idle && !cmd_pending)
                  : reg_addr == ADDR_IDLE    ? !training
                  : reg_addr == ADDR_TIMEOUT || reg_addr == ADDR_ROOM ? !training
                  : !training && !idle;

  assign accept = field_clear && range_ok && state_ok;

  assign cmd_write   = reg_we && accept && reg_addr == ADDR_CMD;
  assign cmd_dir     = reg_wdata[0];
  assign cmd_length  = reg_wdata[8:1];
  assign train_start = reg_we && accept && reg_addr == ADDR_TRAIN && reg_wdata[0];
  assign idle_enter  = reg_we && accept && reg_addr == ADDR_IDLE && reg_wdata[0];
  assign idle_leave  = reg_we && accept && reg_addr == ADDR_IDLE && !reg_wdata[0];

  assign track_restart = reg_we && accept && (reg_addr == ADDR_DLY || reg_addr == ADDR_TRACK) || train_start;

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      refused        <= 1'b0;
      timeout        <= 8'd32;
      track_enable   <= 1'b0;
      track_guard    <= 5'd4;
      track_interval <= 10'd16;
      room           <= 7'd16;
      dly_shadow     <= 8'd96;
      vref_shadow    <= 6'd32;
      slip_shadow    <= '0;
    end else begin
      if (reg_we)
        refused <= !accept;

      if (dly_up && dly_shadow != DLY_LAST)
        dly_shadow <= dly_shadow + 8'd1;
      if (dly_down && dly_shadow != '0)
        dly_shadow <= dly_shadow - 8'd1;

      if (reg_we && accept)
        case (reg_addr)
          ADDR_DLY:     dly_shadow  <= reg_wdata[7:0];
          ADDR_TRACK:   {track_interval, track_guard, track_enable} <= reg_wdata;
          ADDR_VREF:    vref_shadow <= reg_wdata[5:0];
          ADDR_TIMEOUT: timeout     <= reg_wdata[7:0];
          ADDR_ROOM:    room        <= reg_wdata[6:0];
          default:
            if (slip_addr)
              for (int j = 0; j < 4; j++)
                if (32'(reg_addr[1:0]) * 4 + j < NDQ)
                  slip_shadow[32'(reg_addr[1:0]) * 4 + j] <= reg_wdata[4 * j +: 4];
        endcase

      if (load_trained) begin
        dly_shadow  <= trial_dly;
        vref_shadow <= trial_vref;
        slip_shadow <= trial_slip;
      end
    end

  // APPLIED CODES
  // A failed training leaves the shadows alone, so the next apply restores the codes from before.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dly_code  <= 8'd96;
      vref_code <= 6'd32;
      slip_code <= '0;
    end else if (apply) begin
      dly_code  <= use_trial ? trial_dly : use_probe ? probe_dly : dly_shadow;
      vref_code <= use_trial ? trial_vref : vref_shadow;
      slip_code <= use_trial ? trial_slip : slip_shadow;
    end

  // READ PORT
  // CMD, TRAIN and IDLE are actions and read as 0. DLY, VREF and SLIP read their shadows.
  logic [1:0] slip_group;
  assign slip_group = reg_addr[1:0];

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_DLY:     reg_rdata = 16'(dly_shadow);
      ADDR_VREF:    reg_rdata = 16'(vref_shadow);
      ADDR_TIMEOUT: reg_rdata = 16'(timeout);
      ADDR_TRACK:   reg_rdata = {track_interval, track_guard, track_enable};
      ADDR_STATUS2: reg_rdata = 16'({track_blocked, track_lost});
      ADDR_ROOM:    reg_rdata = 16'(room);
      ADDR_STATUS:  reg_rdata = status;
      default:
        for (int j = 0; j < 4; j++)
          if (slip_addr && 32'(slip_group) * 4 + j < NDQ)
            reg_rdata[4 * j +: 4] = slip_shadow[32'(slip_group) * 4 + j];
    endcase
  end

endmodule
