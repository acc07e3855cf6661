// Testbench for hs_ctrl on the ideal slice: training, mission reads, a training that cannot pass and tracking.
`timescale 1ps/1fs
module tb_ctrl;

  localparam int NDQ = 16;
  localparam realtime WORD = 2000.0;
  localparam int READ_LATENCY = 11;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic                 reg_we = 1'b0;
  logic [4:0]           reg_addr = '0;
  logic [15:0]          reg_wdata = '0;
  logic [15:0]          reg_rdata;
  logic [15:0]          status;
  logic [NDQ-1:0][15:0] tx_word = '0;
  logic                 tx_ready;
  logic [NDQ-1:0][15:0] rx_word;
  logic                 rx_valid;
  logic [NDQ-1:0][15:0] tx_d;
  logic                 ld_sync_n;
  logic                 oe;
  logic [3:0]           wdqs_e;
  logic                 pd;
  logic                 rx_en;
  logic                 div_rst;
  logic [7:0]           dly_code;
  logic [5:0]           vref_code;
  logic [NDQ-1:0][3:0]  q;
  logic                 rck0, rck90, rck180, rck270;
  logic                 rd_cmd;

  always #(WORD / 2) clk = !clk;

  hs_ctrl #(.NDQ(NDQ)) dut (.*);

  slice_stub #(.NDQ(NDQ)) slice (
    .clk(clk), .rd_cmd(rd_cmd), .length(dut.length), .train(dut.read_train),
    .dly_code(dly_code), .vref_code(vref_code), .div_rst(div_rst), .rx_en(rx_en), .pd(pd),
    .q(q), .rck0(rck0), .rck90(rck90), .rck180(rck180), .rck270(rck270)
  );

  int    checks = 0;
  int    failures = 0;
  int    cases = 0;
  string case_name = "";

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    $display("case %0d: %s", cases, name);
  endtask

  // REGISTER WRITES
  // Inputs change just after a falling clk edge, and the write lands on the next rising edge.
  task automatic write_reg(input logic [4:0] addr, input logic [15:0] value);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = value;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic wait_free(input int limit, output int clocks);
    clocks = 0;
    @(negedge clk);
    while (status[0] && clocks < limit) begin
      @(negedge clk);
      clocks++;
    end
  endtask

  // CODE MOVES
  int         code_moves_running = 0;
  logic [7:0] dly_last;
  logic [5:0] vref_last;
  logic       div_rst_last;

  always @(posedge clk) begin
    if (rst_n && (dly_code !== dly_last || vref_code !== vref_last) && !(div_rst && div_rst_last))
      code_moves_running++;
    dly_last     <= dly_code;
    vref_last    <= vref_code;
    div_rst_last <= div_rst;
  end

  // MISSION READ CHECK
  `include "prbs7_ref.svh"

  task automatic mission_read(input logic [6:0] seed, input int words, output int errors, output int latency_misses);
    logic [6:0] state [NDQ];
    int         edge_count;
    int         seen;
    errors = 0;
    latency_misses = 0;
    for (int i = 0; i < NDQ; i++) state[i] = seed ^ 7'(i);
    slice.read_seed = seed;
    write_reg(5'd0, 16'((words << 1) | 1));
    // rd_cmd rises on the writing edge when the slice is free; the DRAM samples it one edge later
    @(posedge clk);
    while (!rd_cmd) @(posedge clk);
    edge_count  = 0;
    seen        = 0;
    while (seen < words && edge_count < READ_LATENCY + words + 8) begin
      @(posedge clk);
      edge_count++;
      #1;
      if (rx_valid) begin
        if (edge_count != READ_LATENCY + seen) begin
          latency_misses++;
          $display("word %0d at edge n + %0d", seen, edge_count);
        end
        for (int i = 0; i < NDQ; i++) begin
          errors += $countones(rx_word[i] ^ prbs_word(state[i]));
          state[i] = prbs_next(state[i]);
        end
        seen++;
      end
    end
    errors += 16 * NDQ * (words - seen);
  endtask

  // EARLIEST WINDOW
  // The bound counts 192 delay codes, 8 retries, 16 slips and 64 Vref codes, each TIMEOUT + G clocks.
  localparam int BOUND = (192 + 8 + 16 + 64) * (32 + 4);

  task automatic train_near(input string windows, input logic [7:0] dly, input int tolerance, input logic [7:0] width);
    int clocks;
    write_reg(5'd1, 16'd1);
    wait_free(BOUND + 10, clocks);
    $display("%s: %0d clocks, status %04h, dly %0d", windows, clocks, status, dly_code);
    check(status[1] && !status[2], $sformatf("%s: training passes", windows));
    check(int'(dly_code) - int'(dly) <= tolerance && int'(dly) - int'(dly_code) <= tolerance,
          $sformatf("%s: delay code %0d, expected %0d", windows, dly_code, dly));
    check(8'(status[15:9]) == width, $sformatf("%s: window %0d codes, expected %0d", windows, status[15:9], width));
    check(clocks <= BOUND, $sformatf("%s: %0d clocks within the bound of %0d", windows, clocks, BOUND));
  endtask

  task automatic train_on_windows(input string windows, input logic [7:0] dly, input logic [7:0] width);
    train_near(windows, dly, 0, width);
  endtask

  // TRACKING
  // Probe codes as applied when each probe burst starts, pair results, and each command's wait
  // from the edge that wrote it to the edge that started it.
  int         cycle = 0;
  logic [7:0] probe_codes [$];
  int         pairs = 0;
  int         cmd_written = -1;
  int         cmd_started = -1;
  int         track_moves = 0;
  logic [7:0] read_dly;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (rst_n && dut.burst_start && !dut.training) probe_codes.push_back(dly_code);
    if (rst_n && dut.track.decide) pairs++;
    if (rst_n && (dut.dly_up || dut.dly_down)) track_moves++;
    if (rst_n && dut.cmd_write) cmd_written = cycle;
    if (rst_n && dut.start_command) cmd_started = cycle;
    if (rst_n && rd_cmd && !dut.read_train) read_dly = dly_code;
  end

  task automatic run_pairs(input int count);
    int target;
    int limit;
    target = pairs + count;
    limit  = count * (64 * 2 + 4 * (32 + 4));
    while (pairs < target && limit > 0) begin
      @(posedge clk);
      limit--;
    end
    check(pairs >= target, $sformatf("%0d probe pairs ran, %0d expected", pairs - target + count, count));
    // DLY's shadow reaches dly_code on the second edge after the result
    repeat (3) @(negedge clk);
  endtask

  task automatic read_reg(input logic [4:0] addr, output logic [15:0] value);
    @(negedge clk);
    reg_addr = addr;
    #1;
    value = reg_rdata;
  endtask

  // Returns on the edge that starts the next late probe, so a write lands on the edge after it.
  task automatic wait_probe_start;
    int limit;
    limit = 64 * 2 + 4 * (32 + 4);
    @(posedge clk);
    while (!(dut.start_train && dut.probe_req && dut.track.state == 3'd1) && limit > 0) begin
      @(posedge clk);
      limit--;
    end
    check(limit > 0, "a late probe started");
  endtask

  // Returns on the edge on which tracking asks for a late probe, so a write lands on the edge
  // on which that probe would start.
  task automatic wait_probe_due;
    int limit;
    limit = 64 * 2 + 4 * (32 + 4);
    @(posedge clk);
    while (!(dut.track.running && dut.track.state == 3'd0 && dut.track.due && dut.track.slice_free) && limit > 0) begin
      @(posedge clk);
      limit--;
    end
    check(limit > 0, "a probe pair due");
  endtask

  // A mission read written on the first edge after a probe starts, with the DRAM answering or mute.
  task automatic command_behind_probe(input bit mute, output int waited, output int errors, output int late);
    int clocks;
    wait_probe_start();
    if (mute) begin
      write_reg(5'd0, 16'(4 << 1));
      wait_free(200, clocks);
      errors = 0;
      late   = 0;
    end else
      mission_read(7'h3c, 8, errors, late);
    waited = cmd_started - cmd_written;
  endtask

  // TESTS
  int clocks;
  int errors;
  int late;
  logic [7:0]          dly_before;
  logic [5:0]          vref_before;
  logic [NDQ-1:0][3:0] slip_before;
  int expected_slip;

  localparam logic [15:0] TRACK_ON = 16'(1 << 6 | 4 << 1 | 1);   // 64 clocks between pairs, guard 4
  localparam int PROBE_ANSWERED = 14;          // the stub answers at once, so the burst ends with its fourth word
  int          drift [12] = '{2, 4, 6, 8, 10, 12, 10, 8, 6, 4, 2, 0};
  int          drift_dly [12] = '{47, 47, 45, 43, 41, 39, 39, 39, 39, 39, 41, 43};
  int          bursts_before;
  int          lost_before;
  int          pairs_before;
  int          moves_before;
  int          waited;
  logic [15:0] value;
  string       codes_seen;

  // REGISTER PORT
  // Every address read at its reset value, then after writes, with the reserved addresses and a
  // value out of range refused. The reset values are written back at the end.
  task automatic register_port;
    logic [15:0] written [32];
    logic [15:0] value;
    bit          writable [32];
    begin_case("register port: every register read back");
    foreach (written[a]) begin
      written[a]  = 16'd0;
      writable[a] = 1'b0;
    end
    written[3]  = 16'd96;
    written[4]  = 16'd32;
    written[5]  = 16'd32;
    written[6]  = 16'h0408;
    written[15] = 16'd16;
    for (int a = 0; a < 32; a++) begin
      read_reg(5'(a), value);
      if (a == 16)
        check(value == status, $sformatf("STATUS at address 16 reads %04h, status %04h", value, status));
      else
        check(value == written[a], $sformatf("address %0d after reset reads %04h, %04h expected", a, value, written[a]));
    end

    written[3]  = 16'd100;
    written[4]  = 16'd20;
    written[5]  = 16'd40;
    written[6]  = 16'h008a;                                    // off, guard 5, interval 2
    written[8]  = 16'h4321;
    written[9]  = 16'h8765;
    written[10] = 16'hcba9;
    written[11] = 16'h0fed;
    written[15] = 16'd20;
    foreach (written[a])
      if (a >= 3 && a != 7 && !(a >= 12 && a <= 14) && a <= 15) begin
        writable[a] = 1'b1;
        write_reg(5'(a), written[a]);
        check(!status[6], $sformatf("address %0d written", a));
      end
    for (int a = 7; a < 32; a++)
      if (!writable[a]) begin
        write_reg(5'(a), 16'h0001);
        check(status[6], $sformatf("write to address %0d refused, status[6] set", a));
      end
    write_reg(5'd3, 16'd192);
    check(status[6], "DLY = 192 refused, status[6] set");
    for (int a = 0; a < 32; a++) begin
      read_reg(5'(a), value);
      if (a == 16)
        check(value == status && value[6], $sformatf("STATUS reads %04h with the refusal, status %04h", value, status));
      else
        check(value == written[a], $sformatf("address %0d reads %04h, %04h written", a, value, written[a]));
    end
    check(dut.track_enable == 1'b0 && dut.timeout == 8'd40 && dut.room == 7'd20, "TRACK, TIMEOUT and ROOM in use as written");

    write_reg(5'd3, 16'd96);
    check(!status[6], "an accepted write clears status[6]");
    write_reg(5'd4, 16'd32);
    write_reg(5'd5, 16'd32);
    write_reg(5'd6, 16'h0408);
    for (int a = 8; a < 12; a++) write_reg(5'(a), 16'd0);
    write_reg(5'd15, 16'd16);
    repeat (2) @(negedge clk);
    check(dly_code == 8'd96 && vref_code == 6'd32 && dut.slip_code == '0, "codes back at their reset values");
  endtask

  // DRIFT FROM RESET
  // hs_ctrl is reset, tracking turned on and ROOM written, then training runs. Each step slows the
  // strobe by 4 codes, runs five pairs and an 8-word read. While the stub still passes some code
  // the read must be error-free or STATUS2[1] set, and DLY never enters the next UI's window.
  task automatic drift_from_reset(input logic [15:0] room, input logic [7:0] trained_dly);
    int          clocks;
    int          errors;
    int          late;
    logic [15:0] flags;
    realtime     zero;
    int          low;
    int          high;
    zero = slice.delay_zero;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_free(100, clocks);
    write_reg(5'd6, TRACK_ON);
    write_reg(5'd15, room);
    check(!status[6] && dut.track_enable, "TRACK and ROOM accepted after reset");
    train_on_windows($sformatf("runs 0..18, 46..80, 109..143 and 171..191, ROOM %0d", room), trained_dly, 8'd35);
    for (int step = 0; step <= 10; step++) begin
      slice.delay_zero = zero + 4.0 * 2.0 * real'(step);
      run_pairs(5);
      mission_read(7'h2b, 8, errors, late);
      read_reg(5'd7, flags);
      // the trained window and DLY's place in it after 4 x step codes of drift
      low  = 46 - 4 * step;
      high = 80 - 4 * step;
      $display("ROOM %0d, drift %0d codes: DLY %0d, %0d bit errors, STATUS2 %04h", room, 4 * step, dut.dly_shadow,
               errors, flags);
      check(late == 0, $sformatf("drift %0d codes: %0d words late", 4 * step, late));
      check(errors == 0 || flags[1], $sformatf("drift %0d codes: %0d bit errors with STATUS2 %04h", 4 * step, errors, flags));
      if (room != 16'd0) begin
        check(errors == 0 && flags == 16'd0, $sformatf("drift %0d codes: error-free, STATUS2 clear", 4 * step));
        check(int'(dut.dly_shadow) == (step == 0 ? 63 : 67 - 4 * step),
              $sformatf("drift %0d codes: DLY %0d, 13 codes below the right edge %0d", 4 * step, dut.dly_shadow, high));
        check(int'(dut.dly_shadow) - 13 >= low, $sformatf("drift %0d codes: early probe inside the window", 4 * step));
      end else begin
        // from 8 codes on the late probe at DLY + 13 fails, DLY falls to 0 and can move no further
        if (step >= 2)
          check(flags[1], $sformatf("drift %0d codes: STATUS2[1] set, DLY at 0 with its late probe failing", 4 * step));
        check(dut.dly_shadow <= 8'd1, $sformatf("drift %0d codes: DLY %0d kept out of the next UI's window", 4 * step,
                                                dut.dly_shadow));
      end
    end
    slice.delay_zero = zero;
  endtask

  initial begin
    if ($test$plusargs("offset_seed")) $display("tb_ctrl: per-DQ bit offsets on");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_free(100, clocks);
    check(!status[0], "free after the wake that follows reset");
    register_port();

    begin_case("training from reset values");
    write_reg(5'd1, 16'd1);
    wait_free(BOUND + 10, clocks);
    $display("training: %0d clocks, status %04h, dly %0d, vref %0d, slip0 %0d", clocks, status,
             dly_code, vref_code, dut.slip_code[0]);
    check(status[1] && !status[2], "training passes on the ideal slice");
    check(dly_code == 8'd47, $sformatf("delay code %0d at the centre of codes 30..64, since the earliest run, 0..2, ends below half a window of 35 codes", dly_code));
    check(status[15:9] == 7'd35, $sformatf("window %0d codes", status[15:9]));
    check(vref_code == 6'd30, $sformatf("Vref code %0d at the centre of codes 12..49", vref_code));
    for (int i = 0; i < NDQ; i++) begin
      expected_slip = 7 + slice.offset[i];
      check(dut.slip_code[i] == 4'(expected_slip), $sformatf("DQ %0d slip %0d, expected %0d", i, dut.slip_code[i], expected_slip));
    end
    check(clocks <= BOUND, "training within its bound");

    begin_case("mission reads at the trained codes");
    mission_read(7'h2b, 8, errors, late);
    check(errors == 0, $sformatf("mission read of 8 words: %0d bit errors", errors));
    check(late == 0, $sformatf("mission read: %0d words off the fixed latency", late));
    mission_read(7'h11, 1, errors, late);
    check(errors == 0 && late == 0, "mission read of 1 word");

    begin_case("a delay write during a read lands after the burst");
    write_reg(5'd0, 16'((40 << 1) | 1));
    repeat (10) @(negedge clk);
    write_reg(5'd3, 16'd120);
    check(dly_code == 8'd47, $sformatf("delay code %0d held while the read runs, status %04h", dly_code, status));
    wait_free(200, clocks);
    repeat (2) @(negedge clk);
    check(dly_code == 8'd120, $sformatf("delay code %0d after the read", dly_code));
    write_reg(5'd3, 16'd47);

    // TRACKING OFF
    // Set to 64 clocks between pairs but not enabled, it must leave the slice alone.
    begin_case("tracking off");
    write_reg(5'd6, TRACK_ON & ~16'd1);
    check(!status[6] && !dut.track_enable, "TRACK written with tracking off");
    bursts_before = slice.bursts;
    repeat (1000) @(negedge clk);
    check(slice.bursts == bursts_before && probe_codes.size() == 0 && pairs == 0,
          $sformatf("tracking off: %0d bursts in 1,000 clocks", slice.bursts - bursts_before));
    check(dly_code == 8'd47 && dut.dly_shadow == 8'd47, "tracking off: DLY kept at 47");

    // TRACKING ON, NO DRIFT
    // guard 4 and W = 35 put the probes 17 - 4 = 13 codes either side of DLY
    begin_case("tracking on, no drift");
    write_reg(5'd6, TRACK_ON);
    check(!status[6], "TRACK accepted");
    run_pairs(3);
    codes_seen = "";
    foreach (probe_codes[n]) codes_seen = {codes_seen, $sformatf(" %0d", probe_codes[n])};
    $display("tracking, no drift: probe codes%s", codes_seen);
    check(probe_codes.size() == 6 && probe_codes[0] == 8'd60 && probe_codes[1] == 8'd34 && probe_codes[4] == 8'd60
          && probe_codes[5] == 8'd34, "probes at DLY + 13 = 60 and DLY - 13 = 34, late first");
    check(dly_code == 8'd47 && dut.dly_shadow == 8'd47 && track_moves == 0, "no drift: DLY kept at 47");

    // DRIFT
    // 2 ps more strobe delay moves every window one code down. After a drift of k codes the
    // window is 30 - k to 64 - k, and DLY moves until both probes pass: 43 - k <= DLY <= 51 - k.
    begin_case("tracking a drift of up to 12 codes and back");
    foreach (drift[n]) begin
      slice.delay_zero = 100.5 + 2.0 * real'(drift[n]);
      run_pairs(4);
      $display("drift %0d codes: DLY %0d, window centre %0d", drift[n], dut.dly_shadow, 47 - drift[n]);
      check(dut.dly_shadow == 8'(drift_dly[n]) && dly_code == 8'(drift_dly[n]),
            $sformatf("drift %0d codes: DLY %0d, expected %0d", drift[n], dut.dly_shadow, drift_dly[n]));
      check(int'(dut.dly_shadow) - (47 - drift[n]) <= 4 && (47 - drift[n]) - int'(dut.dly_shadow) <= 4,
            $sformatf("drift %0d codes: DLY within the guard of the window's centre", drift[n]));
    end
    read_reg(5'd7, value);
    check(value == 16'd0, "tracking not lost while following the drift");

    // A COMMAND BEHIND A PROBE
    // It is written on the edge after the probe starts and waits for that burst alone.
    begin_case("a command behind a probe");
    command_behind_probe(1'b0, waited, errors, late);
    $display("read written behind a probe: started %0d clocks after the edge that wrote it", waited);
    check(waited == PROBE_ANSWERED, $sformatf("read behind a probe waited %0d clocks, %0d expected", waited, PROBE_ANSWERED));
    check(errors == 0 && late == 0, $sformatf("read behind a probe: %0d errors, %0d late", errors, late));
    check(read_dly == 8'd43, $sformatf("read behind a probe ran at DLY %0d, not a probe code", read_dly));
    wait_probe_due();
    bursts_before = probe_codes.size();
    mission_read(7'h3d, 8, errors, late);
    waited = cmd_started - cmd_written;
    check(waited == 0 && errors == 0 && late == 0 && read_dly == 8'd43 && probe_codes.size() == bursts_before,
          $sformatf("a read written as a probe was due starts first: waited %0d, %0d errors, %0d late, DLY %0d",
                    waited, errors, late, read_dly));
    run_pairs(1);
    check(probe_codes.size() == bursts_before + 2 && probe_codes[bursts_before] == 8'd56,
          "the late probe, at 43 + 13, follows the read");

    // BOTH PROBES FAIL
    begin_case("both probes fail");
    run_pairs(1);
    slice.mute   = 1'b1;
    moves_before = track_moves;
    command_behind_probe(1'b1, waited, errors, late);
    $display("write behind a mute probe: started %0d clocks after the edge that wrote it", waited);
    check(waited == 32, $sformatf("write behind a probe that times out waited %0d clocks, TIMEOUT = 32 expected", waited));
    run_pairs(2);
    read_reg(5'd7, value);
    check(value == 16'd1, "both probes failing sets tracking lost");
    check(dut.dly_shadow == 8'd43 && dly_code == 8'd43 && track_moves == moves_before,
          $sformatf("both probes failing keep DLY at 43, got %0d", dut.dly_shadow));
    slice.mute = 1'b0;
    run_pairs(2);
    read_reg(5'd7, value);
    check(value == 16'd1 && dut.dly_shadow == 8'd43, "tracking lost stays set until DLY or TRACK is written or training starts");

    // DLY WRITTEN WHILE TRACKING
    // Written during a probe burst: that probe's result is dropped, the code lands after the
    // burst, and tracking walks 55 back to 51, the highest code whose late probe passes.
    begin_case("DLY written while tracking");
    wait_probe_start();
    pairs_before = pairs;
    write_reg(5'd3, 16'd55);
    read_reg(5'd7, value);
    check(!status[6] && value == 16'd0 && dut.track.state == 3'd0, "DLY written during a probe: tracking restarted, lost cleared");
    wait_free(100, clocks);
    repeat (2) @(negedge clk);
    check(dly_code == 8'd55 && pairs == pairs_before, $sformatf("DLY 55 applied after the probe, %0d pairs ended", pairs - pairs_before));
    run_pairs(6);
    check(dut.dly_shadow == 8'd51 && dly_code == 8'd51, $sformatf("tracking brought DLY from 55 to %0d, 51 expected", dut.dly_shadow));

    // TRAINING WITH TRACKING ON
    begin_case("training with tracking on");
    train_on_windows("tracking on during training", 8'd47, 8'd35);
    check(dut.track.state == 3'd0, "tracking waits out its interval after training");
    run_pairs(1);
    check(dut.dly_shadow == 8'd47, "tracking resumes after training with DLY kept at 47");
    write_reg(5'd6, TRACK_ON & ~16'd1);
    check(!status[6] && !dut.track_enable, "tracking turned off");
    $display("tracking: %0d probe pairs, %0d probe bursts, %0d moves", pairs, probe_codes.size(), track_moves);

    begin_case("a training that cannot pass keeps the codes");
    repeat (4) @(negedge clk);
    dly_before  = dly_code;
    vref_before = vref_code;
    slip_before = dut.slip_code;
    slice.mute  = 1'b1;
    write_reg(5'd1, 16'd1);
    wait_free(BOUND + 10, clocks);
    $display("mute training: %0d clocks, status %04h", clocks, status);
    check(!status[1] && status[2] && status[5:3] == 3'd1, "mute training fails step 1");
    check(dly_code == dly_before && vref_code == vref_before && dut.slip_code == slip_before,
          $sformatf("codes unchanged after a failed training: dly %0d vref %0d, before %0d %0d", dly_code, vref_code, dly_before, vref_before));
    check(clocks <= 192 * (32 + 4), "mute training ends by its time-outs");
    slice.mute = 1'b0;

    begin_case("bounded windows narrower than 8 codes fail step 1");
    slice.blur = 50.0;
    write_reg(5'd1, 16'd1);
    wait_free(BOUND + 10, clocks);
    $display("narrow windows: %0d clocks, status %04h", clocks, status);
    check(!status[1] && status[2] && status[5:3] == 3'd1, "windows under 8 codes fail step 1");
    check(dut.train.widest >= 8'd4 && dut.train.widest <= 8'd7,
          $sformatf("widest bounded window %0d codes, 4 to 7 expected", dut.train.widest));
    check(dly_code == dly_before && vref_code == vref_before && dut.slip_code == slip_before,
          "codes unchanged after the narrow windows");
    slice.blur = 20.0;

    // R - W / 2 = 32 - 17 leaves 15 codes below DLY, so ROOM = 16 takes the next window, 94 - 17
    begin_case("the earliest window cut by code 0, with and without its room");
    slice.delay_zero = 40.5;
    train_on_windows("runs 0..32, 60..94, 123..157 and 185..191, ROOM 16", 8'd77, 8'd35);
    read_reg(5'd7, value);
    check(value == 16'd0, "a window that leaves the room: STATUS2 clear");
    write_reg(5'd15, 16'd15);
    check(!status[6], "ROOM = 15 accepted");
    train_on_windows("runs 0..32, 60..94, 123..157 and 185..191, ROOM 15", 8'd15, 8'd35);
    read_reg(5'd7, value);
    check(value == 16'd0, "ROOM = 15: STATUS2 clear");

    // a run reaching code 191 has no right edge, and the widest window is not the earliest: 35 - 36 / 2
    begin_case("a run reaching code 191 beside a wider window");
    slice.delay_zero = 34.25;
    slice.blur       = 19.5;
    train_on_windows("runs 1..35, 63..98, 126..160 and 188..191", 8'd17, 8'd36);

    // ONE LOST BURST
    // The burst at code 20 goes unanswered once. Its retry passes, so the run stays 1..35.
    begin_case("one lost step-1 burst inside the earliest window");
    lost_before     = slice.lost_bursts;
    slice.mute_code = 20;
    train_near("runs 1..35 and 63..98, code 20 lost once", 8'd17, 1, 8'd36);
    check(slice.lost_bursts == lost_before + 1, "the burst at code 20 went unanswered");

    // A code after a failing one is not retried, so the run is 31..64, still at least W - 2 = 33
    // codes wide: 64 - 17.
    begin_case("one lost step-1 burst at a window's first code");
    slice.delay_zero = 100.5;
    slice.blur       = 20.0;
    lost_before      = slice.lost_bursts;
    slice.mute_code  = 30;
    train_near("runs 0..2, 30..64 and 93..127, code 30 lost once", 8'd47, 1, 8'd35);
    check(slice.lost_bursts == lost_before + 1, "the burst at code 30 went unanswered");

    // ROOM AT THE TOP OF THE LINE
    // The windows' R - W / 2 are 47, 110 and 172. ROOM = 80 allows 80 to 111, ROOM = 95 only 95
    // and 96, so then no window leaves the room: DLY by the earliest window, and STATUS2[1].
    begin_case("room from both ends of the line");
    write_reg(5'd15, 16'd80);
    train_on_windows("runs 0..2, 30..64, 93..127 and 155..189, ROOM 80", 8'd110, 8'd35);
    read_reg(5'd7, value);
    check(value == 16'd0, "ROOM = 80: STATUS2 clear");
    write_reg(5'd15, 16'd95);
    check(!status[6], "ROOM = 95 accepted");
    train_on_windows("runs 0..2, 30..64, 93..127 and 155..189, ROOM 95", 8'd47, 8'd35);
    read_reg(5'd7, value);
    check(value == 16'b10, $sformatf("no window leaves the room: STATUS2 %04h, blocked set", value));
    write_reg(5'd15, 16'd96);
    read_reg(5'd15, value);
    check(status[6] && value == 16'd95, "ROOM = 96 refused, 95 kept");
    write_reg(5'd3, 16'd47);
    read_reg(5'd7, value);
    check(value == 16'd0, "a DLY write clears STATUS2");
    write_reg(5'd15, 16'd16);

    // DRIFT FROM A WINDOW CUT BY CODE 0
    // Runs 0..18, 46..80, 109..143 and 171..191: R = 18, W = 35. The strobe then slows by 4 codes
    // a step up to 40 codes, with tracking pairs between the steps and a read at each.
    begin_case("drift from a window cut by code 0, trained from reset with ROOM 16");
    slice.delay_zero = 68.5;
    drift_from_reset(16'd16, 8'd63);
    begin_case("drift from a window cut by code 0, trained with ROOM 0");
    drift_from_reset(16'd0, 8'd1);
    slice.delay_zero = 100.5;
    write_reg(5'd6, TRACK_ON & ~16'd1);
    write_reg(5'd15, 16'd16);
    train_on_windows("runs 0..2, 30..64, 93..127 and 155..189", 8'd47, 8'd35);

    begin_case("monitors");
    check(code_moves_running == 0, $sformatf("%0d code moves outside rck reset", code_moves_running));
`ifdef VERILATOR
    // tests/test_rtl.sh binds tb/hs_ctrl_assert.sv into the Verilator build only
    check(dut.assertions.failures == 0, $sformatf("%0d assertion failures", dut.assertions.failures));
    check(dut.assertions.probe_pairs == pairs && dut.assertions.probe_bursts == probe_codes.size(),
          $sformatf("assertions saw %0d probe pairs and %0d probe bursts", dut.assertions.probe_pairs,
                    dut.assertions.probe_bursts));
`endif
    check(slice.dropped_edges == 0, $sformatf("%0d strobe edges met div2 in reset", slice.dropped_edges));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("tb_ctrl: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_ctrl failed");
    $display("PASS tb_ctrl");
    $finish;
  end

endmodule
