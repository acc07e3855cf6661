// Testbench for hs_regs: range checks, refusals by state, shadows and the training load.
`timescale 1ps/1fs
module tb_regs;

  localparam int NDQ = 16;

  logic                clk = 1'b0;
  logic                rst_n = 1'b1;
  logic                reg_we = 1'b0;
  logic [4:0]          reg_addr = '0;
  logic [15:0]         reg_wdata = '0;
  logic [15:0]         reg_rdata;
  logic [15:0]         status = 16'ha5c3;
  logic                training = 1'b0;
  logic                asleep = 1'b0;
  logic                idle = 1'b0;
  logic                cmd_pending = 1'b0;
  logic                cmd_write;
  logic                cmd_dir;
  logic [7:0]          cmd_length;
  logic                train_start;
  logic                idle_enter;
  logic                idle_leave;
  logic                refused;
  logic [7:0]          timeout;
  logic                track_enable;
  logic [4:0]          track_guard;
  logic [9:0]          track_interval;
  logic                track_restart;
  logic                track_lost = 1'b0;
  logic                track_blocked = 1'b0;
  logic [6:0]          room;
  logic                use_probe = 1'b0;
  logic [7:0]          probe_dly = 8'd150;
  logic                dly_up = 1'b0;
  logic                dly_down = 1'b0;
  logic [7:0]          dly_shadow;
  logic                apply = 1'b0;
  logic                use_trial = 1'b0;
  logic [7:0]          trial_dly = 8'd17;
  logic [5:0]          trial_vref = 6'd9;
  logic [NDQ-1:0][3:0] trial_slip = '0;
  logic                load_trained = 1'b0;
  logic [5:0]          vref_shadow;
  logic [7:0]          dly_code;
  logic [5:0]          vref_code;
  logic [NDQ-1:0][3:0] slip_code;

  always #1000 clk = !clk;

  hs_regs #(.NDQ(NDQ)) regs (.*);

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // One write: the strobes are looked at before the edge, the registers after it.
  logic pulse_cmd, pulse_train, pulse_enter, pulse_leave, pulse_restart;

  task automatic write_reg(input logic [4:0] addr, input logic [15:0] value);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = value;
    #1;
    pulse_cmd   = cmd_write;
    pulse_train = train_start;
    pulse_enter = idle_enter;
    pulse_leave = idle_leave;
    pulse_restart = track_restart;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic apply_once;
    @(negedge clk);
    apply = 1'b1;
    @(negedge clk);
    apply = 1'b0;
  endtask

  task automatic read_reg(input logic [4:0] addr, output logic [15:0] value);
    reg_addr = addr;
    #1;
    value = reg_rdata;
  endtask

  task automatic step_dly(input bit up, input int times);
    repeat (times) begin
      @(negedge clk);
      dly_up   = up;
      dly_down = !up;
      @(negedge clk);
      dly_up   = 1'b0;
      dly_down = 1'b0;
    end
  endtask

  logic [15:0] value;
  logic [15:0] other;

  initial begin
    #1 rst_n = 1'b0;
    #10;
    check(dly_code == 8'd96 && vref_code == 6'd32 && slip_code == '0 && timeout == 8'd32 && !refused,
          "reset values");
    #3000;
    rst_n = 1'b1;

    // RANGES
    write_reg(5'd3, 16'd191);
    check(!refused, "DLY 191 accepted");
    write_reg(5'd3, 16'd192);
    check(refused, "DLY 192 refused");
    apply_once();
    check(dly_code == 8'd191, $sformatf("DLY keeps 191 after a refused 192, got %0d", dly_code));
    write_reg(5'd3, 16'd255);
    check(refused, "DLY 255 refused");
    write_reg(5'd3, 16'h0150);
    check(refused, "DLY with a bit above its field refused");
    write_reg(5'd4, 16'd63);
    check(!refused, "VREF 63 accepted, the refusal flag cleared");
    write_reg(5'd4, 16'd64);
    check(refused, "VREF 64 refused");
    write_reg(5'd5, 16'd0);
    check(refused && timeout == 8'd32, "TIMEOUT 0 refused, 32 kept");
    write_reg(5'd5, 16'd15);
    check(refused && timeout == 8'd32, "TIMEOUT 15 refused");
    write_reg(5'd5, 16'd16);
    check(!refused && timeout == 8'd16, "TIMEOUT 16 accepted");
    write_reg(5'd7, 16'd1);
    check(refused, "address 7, STATUS2, refused");
    for (int a = 12; a < 32; a++)
      if (a != 15) begin
        write_reg(5'(a), 16'd1);
        check(refused, $sformatf("address %0d refused", a));
      end

    // ROOM
    read_reg(5'd15, value);
    check(value == 16'd16 && room == 7'd16, $sformatf("ROOM reset value %0d", value));
    write_reg(5'd15, 16'd95);
    check(!refused && room == 7'd95, "ROOM 95 accepted");
    write_reg(5'd15, 16'd96);
    check(refused && room == 7'd95, "ROOM 96 refused, 95 kept");
    write_reg(5'd15, 16'h0080);
    check(refused && room == 7'd95, "ROOM with a bit above its field refused");
    training = 1'b1;
    write_reg(5'd15, 16'd3);
    check(refused && room == 7'd95, "ROOM during training refused");
    training = 1'b0;
    idle = 1'b1;
    write_reg(5'd15, 16'd0);
    check(!refused && room == 7'd0, "ROOM 0 accepted in idle");
    idle = 1'b0;
    write_reg(5'd15, 16'd16);

    // COMMANDS
    write_reg(5'd0, 16'd0 << 1 | 16'd1);
    check(refused && !pulse_cmd, "CMD of length 0 refused");
    write_reg(5'd0, 16'd255 << 1 | 16'd1);
    check(!refused && pulse_cmd && cmd_length == 8'd255 && cmd_dir, "read of 255 words accepted");
    write_reg(5'd0, 16'd3 << 1);
    check(!refused && pulse_cmd && cmd_length == 8'd3 && !cmd_dir, "write of 3 words accepted");
    training = 1'b1;
    write_reg(5'd0, 16'd4 << 1);
    check(refused && !pulse_cmd, "CMD during training refused");
    write_reg(5'd3, 16'd10);
    check(refused, "DLY during training refused");
    write_reg(5'd1, 16'd1);
    check(refused && !pulse_train, "TRAIN during training refused");
    write_reg(5'd2, 16'd1);
    check(refused && !pulse_enter, "IDLE during training refused");
    training = 1'b0;
    asleep = 1'b1;
    idle   = 1'b1;
    write_reg(5'd0, 16'd4 << 1);
    check(refused && !pulse_cmd, "CMD during idle refused");
    write_reg(5'd4, 16'd5);
    check(refused, "VREF during idle refused");
    write_reg(5'd1, 16'd1);
    check(refused && !pulse_train, "TRAIN during idle refused");
    write_reg(5'd2, 16'd0);
    check(!refused && pulse_leave, "IDLE = 0 accepted in idle");
    asleep = 1'b0;
    write_reg(5'd0, 16'd4 << 1);
    check(!refused && pulse_cmd, "CMD while waking accepted, to wait for the wake");
    idle = 1'b0;
    cmd_pending = 1'b1;
    write_reg(5'd0, 16'd4 << 1);
    check(refused && !pulse_cmd, "CMD with a command waiting refused");
    cmd_pending = 1'b0;
    write_reg(5'd1, 16'd1);
    check(!refused && pulse_train, "TRAIN accepted");
    write_reg(5'd2, 16'd1);
    check(!refused && pulse_enter, "IDLE = 1 accepted");

    // SHADOWS
    apply_once();
    write_reg(5'd3, 16'd40);
    write_reg(5'd4, 16'd20);
    write_reg(5'd9, 16'h4321);
    repeat (3) @(negedge clk);
    check(dly_code == 8'd191 && vref_code == 6'd63 && slip_code[4] == 4'd0,
          "codes held until the rck domain is in reset");
    check(vref_shadow == 6'd20, "VREF shadow written");
    apply_once();
    check(dly_code == 8'd40 && vref_code == 6'd20, "codes applied");
    check(slip_code[4] == 4'd1 && slip_code[5] == 4'd2 && slip_code[6] == 4'd3 && slip_code[7] == 4'd4
          && slip_code[3] == 4'd0 && slip_code[8] == 4'd0, "SLIP1 reaches DQ 4 to 7, nibble 0 to DQ 4");

    // TRAINING OWNS THE CODES
    trial_slip = {NDQ{4'd6}};
    use_trial  = 1'b1;
    apply_once();
    check(dly_code == 8'd17 && vref_code == 6'd9 && slip_code[0] == 4'd6, "trial codes while training");
    use_trial = 1'b0;
    apply_once();
    check(dly_code == 8'd40 && vref_code == 6'd20 && slip_code[0] == 4'd0, "codes restored without a load");
    @(negedge clk);
    load_trained = 1'b1;
    @(negedge clk);
    load_trained = 1'b0;
    apply_once();
    check(dly_code == 8'd17 && vref_code == 6'd9 && slip_code[15] == 4'd6, "trained codes kept");

    // TRACK
    read_reg(5'd6, value);
    check(value == 16'h0408 && !track_enable && track_guard == 5'd4 && track_interval == 10'd16,
          $sformatf("TRACK reset value %04h: off, guard 4, interval 16", value));
    write_reg(5'd6, 16'h0041);
    check(refused && track_guard == 5'd4 && !pulse_restart, "TRACK with guard 0 refused");
    write_reg(5'd6, 16'h0009);
    check(refused && track_interval == 10'd16, "TRACK with interval 0 refused");
    training = 1'b1;
    write_reg(5'd6, 16'h0049);
    check(refused && !track_enable, "TRACK during training refused");
    training = 1'b0;
    idle = 1'b1;
    write_reg(5'd6, 16'h0049);
    check(refused && !track_enable, "TRACK during idle or wake refused");
    idle = 1'b0;
    write_reg(5'd6, 16'hffc7);
    check(!refused && pulse_restart && track_enable && track_guard == 5'd3 && track_interval == 10'd1023,
          "TRACK enable, guard 3, interval 1023 accepted, tracking restarted");
    read_reg(5'd6, value);
    check(value == 16'hffc7, $sformatf("TRACK read back as %04h", value));
    write_reg(5'd3, 16'd2);
    check(!refused && pulse_restart, "a DLY write restarts tracking");
    write_reg(5'd4, 16'd2);
    check(!refused && !pulse_restart, "a VREF write leaves tracking alone");
    write_reg(5'd1, 16'd1);
    check(pulse_train && pulse_restart, "a training start restarts tracking");

    // READ PORT
    write_reg(5'd5, 16'd77);
    read_reg(5'd3, value);
    check(value == 16'd2, $sformatf("DLY's shadow read back as %0d", value));
    read_reg(5'd4, value);
    check(value == 16'd2, $sformatf("VREF's shadow read back as %0d", value));
    read_reg(5'd5, value);
    check(value == 16'd77, $sformatf("TIMEOUT read back as %0d", value));
    read_reg(5'd8, value);
    check(value == 16'h6666, $sformatf("SLIP0 read back as %04h, the trained slips", value));
    read_reg(5'd11, value);
    check(value == 16'h6666, $sformatf("SLIP3 read back as %04h", value));
    read_reg(5'd7, value);
    check(value == 16'd0, "STATUS2 clear");
    track_lost = 1'b1;
    read_reg(5'd7, value);
    check(value == 16'd1, "STATUS2[0] is tracking lost");
    track_lost    = 1'b0;
    track_blocked = 1'b1;
    read_reg(5'd7, value);
    check(value == 16'd2, "STATUS2[1] is tracking blocked");
    track_blocked = 1'b0;
    read_reg(5'd16, value);
    check(value == 16'ha5c3, $sformatf("STATUS read at address 16 as %04h", value));
    for (int a = 0; a < 32; a++)
      if (a <= 2 || (a >= 12 && a <= 14) || a >= 17) begin
        read_reg(5'(a), other);
        check(other == 16'd0, $sformatf("address %0d reads 0, got %04h", a, other));
      end

    // TRACKING MOVES
    step_dly(1'b0, 3);
    check(dly_shadow == 8'd0, $sformatf("DLY steps down to 0 and stays, %0d", dly_shadow));
    step_dly(1'b1, 2);
    check(dly_shadow == 8'd2, $sformatf("DLY steps up one code a step, %0d", dly_shadow));
    write_reg(5'd3, 16'd190);
    step_dly(1'b1, 3);
    check(dly_shadow == 8'd191, $sformatf("DLY steps up to 191 and stays, %0d", dly_shadow));
    use_probe = 1'b1;
    apply_once();
    check(dly_code == 8'd150 && vref_code == 6'd2 && slip_code[4] == 4'd6, "a probe applies its delay code alone");
    use_probe = 1'b0;
    apply_once();
    check(dly_code == 8'd191, "DLY's shadow applied after the probe");

    $display("tb_regs: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_regs failed");
    $display("PASS tb_regs");
    $finish;
  end

endmodule
