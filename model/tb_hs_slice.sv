// Training, read margin and idle return of hs_ctrl on the slice's real-number model.
`timescale 1ps/1fs
module tb_hs_slice;

  import hs_model_pkg::*;

  localparam int NDQ = 16;
  localparam int MISSION_WORDS = 16;            // two PRBS7 periods a burst
  localparam int IDLE_BURSTS = 8;
  localparam int GOOD_WORDS = 64;
  localparam int TRAIN_LIMIT = 40000;           // clocks
  localparam int BURST_LIMIT = 400;             // clocks

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] status;
  logic [15:0] reg_rdata;
  logic [NDQ-1:0][15:0] tx_word = '0;
  logic tx_ready;
  logic [NDQ-1:0][15:0] rx_word;
  logic rx_valid;
  logic [NDQ-1:0][15:0] tx_d;
  logic ld_sync_n, oe, pd, rx_en, div_rst, rd_cmd;
  logic [3:0] wdqs_e;
  logic [7:0] dly_code;
  logic [5:0] vref_code;
  logic [NDQ-1:0][3:0] q;
  logic rck0, rck90, rck180, rck270;

  always #(WORD / 2.0) clk = !clk;

  hs_ctrl #(.NDQ(NDQ)) u_ctrl (.*);
  hs_slice_model #(.NDQ(NDQ)) u_model (.*);

  // CLOCKS AND MONITORS
  int cycle = 0;
  int rd_cmds = 0;
  int trainings = 0;
  logic training_before = 1'b0;

  bit verbose = $test$plusargs("verbose");
  localparam int RUN_LIMIT = 200000;            // clocks

  always @(posedge clk)
    if (cycle > RUN_LIMIT) $fatal(1, "tb: no end after %0d clocks", RUN_LIMIT);

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (verbose && rd_cmd) $display("rd_cmd %0d at clock %0d, dly %0d vref %0d", rd_cmds, cycle, dly_code, vref_code);
    if (rd_cmd) rd_cmds <= rd_cmds + 1;
    training_before <= u_ctrl.training;
    if (u_ctrl.training && !training_before) trainings <= trainings + 1;
  end

  // REGISTER PORT
  task automatic write_register(logic [4:0] address, logic [15:0] data, output int edge_cycle);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(posedge clk);
    edge_cycle = cycle;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic write_only(logic [4:0] address, logic [15:0] data);
    int ignored;
    write_register(address, data, ignored);
  endtask

  // EXPECTED WORDS
  function automatic logic [15:0] expected(logic [6:0] seed, int dq, int index);
    bit bits [$];
    prbs7(seed ^ 7'(dq), 16 * (index + 1), bits);
    for (int b = 0; b < 16; b++) expected[b] = bits[16 * index + b];
  endfunction

  logic [NDQ-1:0][15:0] mission [MISSION_WORDS];

  // RECEIVED WORDS
  // Each rx_word is held against the mission seed's word at its place in the burst.
  int received = 0;
  int burst_base = 0;
  int word_errors = 0;
  int word_cycle [$];
  bit word_good [$];

  always @(posedge clk)
    if (rx_valid) begin
      logic good;
      good = received - burst_base < MISSION_WORDS && rx_word == mission[received - burst_base];
      if (!good) word_errors++;
      word_cycle.push_back(cycle);
      word_good.push_back(good);
      received++;
    end

  task automatic read_burst();
    burst_base = received;
    u_model.u_dram.read_words = MISSION_WORDS;
    write_only(5'd0, 16'((MISSION_WORDS << 1) | 1));
    if (status[6]) $fatal(1, "tb: the read command was refused");
  endtask

  task automatic wait_free();
    int limit;
    limit = cycle + BURST_LIMIT;
    @(posedge clk);
    while (status[0] || u_ctrl.cmd_pending) begin
      @(posedge clk);
      if (cycle > limit) $fatal(1, "tb: a burst did not finish within %0d clocks", BURST_LIMIT);
    end
  endtask

  // IDLE RETURN
  // From the edge that writes IDLE=0 to the first of GOOD_WORDS error-free words with no later error.
  task automatic idle_return(bit park_state, output int cycles, output int code_changes, output int retrains);
    logic [7:0] dly_before;
    logic [5:0] vref_before;
    logic [NDQ-1:0][3:0] slip_before;
    int leave, first_word, trainings_before, rd_before, commands, first_good;

    u_model.u_strobe.park_state = park_state;
    read_burst();
    repeat (6) @(posedge clk);
    write_only(5'd2, 16'd1);
    dly_before = dly_code;
    vref_before = vref_code;
    slip_before = u_ctrl.slip_code;
    wait (status[7]);
    repeat (200) @(posedge clk);

    trainings_before = trainings;
    rd_before = rd_cmds;
    first_word = received;
    write_register(5'd2, 16'd0, leave);
    commands = 0;
    for (int burst = 0; burst < IDLE_BURSTS; burst++) begin
      read_burst();
      commands++;
      wait_free();
    end
    repeat (40) @(posedge clk);

    code_changes = (dly_code != dly_before) + (vref_code != vref_before);
    for (int i = 0; i < NDQ; i++) code_changes += (u_ctrl.slip_code[i] != slip_before[i]);
    retrains = trainings - trainings_before;
    if (rd_cmds - rd_before != commands && retrains == 0) retrains = 1;

    first_good = -1;
    for (int w = word_good.size() - 1; w >= first_word; w--) begin
      if (!word_good[w]) break;
      first_good = w;
    end
    if (first_good < 0 || word_good.size() - first_good < GOOD_WORDS)
      cycles = 1000000;
    else
      cycles = word_cycle[first_good] - leave;
    $display("idle_park_state_%0d: return %0d clocks, words %0d of which %0d good from word %0d, codes changed %0d, retrains %0d",
             park_state, cycles, word_good.size() - first_word, first_good < 0 ? 0 : word_good.size() - first_good,
             first_good - first_word, code_changes, retrains);
  endtask

  // LANE WAVEFORMS
  // DQ 0 of the lane is line 1 here, with lines 0 and 2 as its aggressors; hs_ctrl stays in reset.
  localparam int VICTIM = 1;
  localparam int PREAMBLE = 8;                  // RDQS edges ahead of the first read bit
  localparam int POSTAMBLE = 32;                // RDQS edges after the last

  // one direction's burst: victim bits from start, aggressor bits offset from them
  function automatic void send(int d, real start, real offset, string bits, string aggressor);
    bit last [3];
    int run [3];
    real at;
    last = '{1'b0, 1'b0, 1'b0};
    run = '{16, 16, 16};
    for (int b = 0; b <= bits.len(); b++)
      for (int line = 0; line < 3; line++) begin
        bit value;
        string pattern;
        pattern = line == VICTIM ? bits : aggressor;
        value = b < pattern.len() ? (pattern[b] == "1") : 1'b0;
        if (value != last[line]) begin
          if (d == hs_channel::WRITE)
            at = u_model.u_tx.edge_time(b, value, run[line] == 1, start);
          else
            at = start + b * UI;
          hs_channel::drive(d, line, line == VICTIM ? at : at + offset, value);
          run[line] = 0;
        end
        last[line] = value;
        run[line]++;
      end
  endfunction

  task automatic lane_waves(string path);
    string out_path, kind, bits, aggressor;
    int handle, out, code, d;
    real start, offset;
    real span [2][2];

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb: no +out=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "tb: cannot open %s", path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "tb: cannot write %s", out_path);

    code = -1;
    for (int entry = 0; entry < 3; entry++) begin
      if ($fscanf(handle, "%s", kind) != 1) $fatal(1, "tb: %s ends early", path);
      if (kind == "code") begin
        if ($fscanf(handle, "%d", code) != 1) $fatal(1, "tb: unparsed code line in %s", path);
      end else if (kind == "write" || kind == "read") begin
        if ($fscanf(handle, "%f %f %s %s", start, offset, bits, aggressor) != 4)
          $fatal(1, "tb: unparsed %s line in %s", kind, path);
        d = kind == "write" ? hs_channel::WRITE : hs_channel::READ;
        if (code < 0) $fatal(1, "tb: the code line must come first in %s", path);
        send(d, start, offset, bits, aggressor);
        span[d][0] = start - 4 * UI;
        span[d][1] = start + (bits.len() + 8) * UI;
        // rck rises for every RDQS edge from the parked strobe's first, postamble included
        if (d == hs_channel::READ)
          for (int j = 0; j < PREAMBLE + bits.len() + POSTAMBLE; j++)
            $fdisplay(out, "rck %.3f %0d", start + (j - PREAMBLE) * UI + ps("rdqs_channel_delay")
                      + u_model.u_strobe.path_delay(j % 4, code) + (j == 0 ? u_model.u_strobe.first_edge : 0.0), j % 4);
      end else
        $fatal(1, "tb: unknown entry %s in %s", kind, path);
    end
    if (code < 0) $fatal(1, "tb: no code line in %s", path);

    for (int d = 0; d < 2; d++)
      for (real t = span[d][0]; t <= span[d][1]; t += 1.0)
        $fdisplay(out, "%s %.1f %.6f", d == hs_channel::WRITE ? "write" : "read", t, hs_channel::pad(d, VICTIM, t));
    $fclose(out);
    $fclose(handle);
  endtask

  // SEQUENCE
  initial begin
    int train_start, train_clocks, seed, return_cycles [2], changes [2], retrains [2];
    int margin_log;
    string margin_path;

    if ($value$plusargs("lane=%s", margin_path)) begin
      #1;
      lane_waves(margin_path);
      $finish;
    end

    repeat (4) @(posedge clk);
    seed = u_model.u_dram.mission_seed;
    foreach (mission[w])
      for (int i = 0; i < NDQ; i++) mission[w][i] = expected(7'(seed), i, w);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // TRAINING
    // The slice wakes after reset as after idle, and refuses training until it is awake.
    wait (!status[7]);
    u_model.u_dram.read_seed = 7'h7f;
    u_model.u_dram.read_words = 4;
    write_register(5'd1, 16'd1, train_start);
    if (status[6]) $fatal(1, "tb: the training command was refused");
    wait (u_ctrl.training);
    wait (!u_ctrl.training || cycle > train_start + TRAIN_LIMIT);
    train_clocks = cycle - train_start;
    wait_free();
    $display("train_clocks = %0d", train_clocks);
    $display("trained = %0d", status[1]);
    $display("train_failed = %0d", status[2]);
    $display("train_failed_step = %0d", status[5:3]);
    $display("window_codes = %0d", status[15:9]);
    $display("dly_code = %0d", dly_code);
    $display("vref_code = %0d", vref_code);
    for (int i = 0; i < NDQ; i++) $display("slip_%0d = %0d", i, u_ctrl.slip_code[i]);
    if (!status[1]) $fatal(1, "tb: training did not pass");

    // MARGIN BURST
    // Every sample of one mission burst is logged with its distance to the decision's edges.
    u_model.u_dram.read_seed = 7'(seed);
    if (!$value$plusargs("margin=%s", margin_path)) margin_path = "margin.txt";
    margin_log = $fopen(margin_path, "w");
    if (margin_log == 0) $fatal(1, "tb: cannot write %s", margin_path);
    $fdisplay(margin_log, "# dq slicer time_ps decision left_ps right_ps");
    u_model.u_slicer.log = margin_log;
    u_model.u_dram.log = margin_log;
    read_burst();
    wait_free();
    u_model.u_slicer.log = 0;
    u_model.u_dram.log = 0;
    $fclose(margin_log);
    $display("mission_word_errors = %0d", word_errors);
    $display("mission_words = %0d", received);

    // WRITE
    // One burst of the mission words, as the DRAM end latched them on its WDQS.
    begin
      int written, errors, start;
      start = u_model.u_dram.write_count;
      write_only(5'd0, 16'(MISSION_WORDS << 1));
      if (status[6]) $fatal(1, "tb: the write command was refused");
      written = 0;
      while (written < MISSION_WORDS) begin
        @(posedge clk);
        #1;
        if (tx_ready) begin
          tx_word = mission[written];
          written++;
        end
      end
      wait_free();
      repeat (20) @(posedge clk);
      errors = 0;
      for (int w = 0; w < MISSION_WORDS; w++)
        if (start + w >= u_model.u_dram.write_count || u_model.u_dram.write_words[start + w] != mission[w]) errors++;
      $display("write_words = %0d", u_model.u_dram.write_count - start);
      $display("write_word_errors = %0d", errors);
      $display("write_frame_errors = %0d", u_model.u_dram.write_frame_errors);
    end

    // IDLE
    for (int state = 0; state < 2; state++)
      idle_return(state[0], return_cycles[state], changes[state], retrains[state]);
    $display("idle_return_cycles = %0d", return_cycles[0] > return_cycles[1] ? return_cycles[0] : return_cycles[1]);
    $display("idle_code_changes = %0d", changes[0] + changes[1]);
    $display("idle_retrains = %0d", retrains[0] + retrains[1]);
    $display("total_word_errors = %0d", word_errors);
    $finish;
  end

endmodule
