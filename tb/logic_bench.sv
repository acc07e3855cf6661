// Logic bench: hs_ctrl closing its loops around the real-number model of the slice.
`timescale 1ps/1fs
module logic_bench;

  localparam int      NDQ = 16;
  localparam realtime WORD = 2000.0;
  localparam int      READ_LATENCY = 11;
  localparam int      G = 4;
  localparam int      IDLE_RETURN_LIMIT = 32;
  localparam int      ERROR_FREE_WORDS = 64;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b1;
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

  hs_slice_model #(.NDQ(NDQ)) model (
    .clk(clk), .tx_d(tx_d), .ld_sync_n(ld_sync_n), .oe(oe), .wdqs_e(wdqs_e), .pd(pd), .rx_en(rx_en),
    .div_rst(div_rst), .dly_code(dly_code), .vref_code(vref_code), .rd_cmd(rd_cmd),
    .q(q), .rck0(rck0), .rck90(rck90), .rck180(rck180), .rck270(rck270)
  );

  // CHECKS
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
    $fflush();
  endtask

  // TRAINING TRACE
  // +trace prints each training burst's verdict and each training's result, for the datasheet's trace.
  bit trace;
  initial trace = $test$plusargs("trace");

  always @(posedge clk) begin
    if (trace && dut.train.state == 2'd2 && dut.train.burst_done)
      $display("trace case=%0d step=%0d code=%0d pass=%0d dq_pass=%0d", cases, dut.train.step, dut.train.code,
               dut.train.all_pass, $countones(dut.train.dq_pass));
    if (trace && dut.train.done)
      $display("trace case=%0d done passed=%0d dly=%0d vref=%0d window=%0d", cases, dut.train.passed,
               dut.train.trial_dly, dut.train.trial_vref, dut.train.window);
  end

  // DELAY SWEEP
  // Step 1's verdict at each code, from which the bench works out the delay code the rule gives.
  bit sweep_pass [192];

  always @(posedge clk)
    if (dut.train.state == 2'd2 && dut.train.burst_done && dut.train.step == 2'd1)
      sweep_pass[dut.train.code] <= dut.train.all_pass;

  // W is the widest run with a failing code on each side. A window is such a run at least W - 2
  // codes wide, or the run from code 0 that a failing code ends, where R - W / 2 (W / 2 rounded
  // down, R its last code) is at least 0. DLY is R - W / 2 of the earliest window that keeps ROOM
  // codes from both ends of the line, or of the earliest window if none does.
  function automatic int rule_delay(output int width, output string runs);
    int starts [$];
    int rights [$];
    int start;
    int first;
    int room;
    room  = int'(dut.regs.room);
    first = -1;
    start = -1;
    width = 0;
    runs  = "";
    for (int c = 0; c <= 192; c++)
      if (c < 192 && sweep_pass[c]) begin
        if (start < 0) start = c;
      end else if (start >= 0) begin
        runs = {runs, $sformatf(" %0d-%0d", start, c - 1)};
        if (c < 192) begin
          starts.push_back(start);
          rights.push_back(c - 1);
          if (start > 0 && c - start > width) width = c - start;
        end
        start = -1;
      end
    foreach (starts[n])
      if (starts[n] == 0 ? rights[n] >= width / 2 : rights[n] - starts[n] + 3 >= width) begin
        if (rights[n] - width / 2 >= room && rights[n] - width / 2 <= 191 - room) return rights[n] - width / 2;
        if (first < 0) first = rights[n] - width / 2;
      end
    return first;
  endfunction

  // CLOCK COUNT
  int     cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;
  // the edge that samples rd_cmd, counted as cycle counts it after that edge
  int rd_sampled = -1;
  always @(posedge clk) if (rd_cmd) rd_sampled = cycle + 1;

  // REGISTER PORT
  // Inputs change after a falling edge, so a write lands on the next rising edge.
  task automatic write_reg(input logic [4:0] addr, input logic [15:0] value, output int     landed);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = value;
    landed    = cycle + 1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic set_reg(input logic [4:0] addr, input logic [15:0] value);
    int     landed;
    write_reg(addr, value, landed);
  endtask

  task automatic wait_free(input int limit, output int clocks);
    clocks = 0;
    @(negedge clk);
    while (status[0] && clocks < limit) begin
      @(negedge clk);
      clocks++;
    end
  endtask

  // PRBS7
  `include "prbs7_ref.svh"

  // BURST BITS
  // Loop bounds are variables so that Verilator keeps the loops rather than unrolling them.
  int   lanes = NDQ;
  int   word_bits = 16;
  logic burst_bits [NDQ][4096];

  task automatic make_burst(input logic [6:0] seed, input int bit_count);
    logic [6:0] s;
    for (int i = 0; i < lanes; i++) begin
      s = seed ^ 7'(i);
      for (int b = 0; b < bit_count; b++) begin
        burst_bits[i][b] = s[6];
        s = {s[5:0], s[6] ^ s[5]};
      end
    end
  endtask

  // bit b of DQ i's burst, 0 outside the burst as the DRAM leaves the line
  function automatic logic burst_bit(input int i, input int b, input int bit_count);
    return (b < 0 || b >= bit_count) ? 1'b0 : burst_bits[i][b];
  endfunction

  // MISSION READS
  // The DRAM sends `words` words from seed ^ i on DQ i. Every rx_word is compared with the burst
  // shifted by shift[i] bits (0 at the trained slip), and each must come at the fixed latency.
  int     read_errors;
  int     read_words;
  int     read_late;
  int     dq_errors [NDQ];
  int     first_word_cycle;
  int     error_free_from;                     // first word of the last run without an error

  int read_issued;

  task automatic start_read(input logic [6:0] seed, input int words);
    read_issued = cycle;
    model.u_dram.read_seed  = seed;
    model.u_dram.read_words = words;
    set_reg(5'd0, 16'((words << 1) | 1));
  endtask

  task automatic collect_read(input logic [6:0] seed, input int words, input int shift [NDQ]);
    int     sampled;
    int     run;
    read_errors = 0;
    read_words  = 0;
    read_late   = 0;
    run         = 0;
    foreach (dq_errors[i]) dq_errors[i] = 0;
    make_burst(seed, 16 * words);
    first_word_cycle = -1;
    error_free_from  = -1;
    while (rd_sampled <= read_issued) @(posedge clk);
    sampled = rd_sampled;
    while (read_words < words && cycle < sampled + READ_LATENCY + words + 8) begin
      @(posedge clk);
      #1;
      if (rx_valid) begin
        int word_errors;
        word_errors = 0;
        if (cycle - sampled != READ_LATENCY + read_words) read_late++;
        if (first_word_cycle < 0) first_word_cycle = cycle;
        for (int i = 0; i < lanes; i++) begin
          logic [15:0] expected;
          for (int b = 0; b < word_bits; b++)
            expected[b] = burst_bit(i, 16 * read_words + b + shift[i], 16 * words);
          dq_errors[i] += $countones(rx_word[i] ^ expected);
          word_errors  += $countones(rx_word[i] ^ expected);
        end
        read_errors += word_errors;
        if (word_errors == 0) begin
          if (run == 0) error_free_from = cycle;
          run++;
        end else
          run = 0;
        read_words++;
      end
    end
    model.u_dram.read_seed  = dut.train.TRAIN_SEED;
    model.u_dram.read_words = 4;
  endtask

  int no_shift [NDQ];

  task automatic mission_read(input logic [6:0] seed, input int words);
    start_read(seed, words);
    collect_read(seed, words, no_shift);
  endtask

  // TRAINING
  int                  bound;
  logic [7:0]          trained_dly;
  logic [5:0]          trained_vref;
  logic [NDQ-1:0][3:0] trained_slip;

  task automatic train(output int clocks, output logic [15:0] result);
    set_reg(5'd1, 16'd1);
    bound = (192 + 8 + 16 + 64) * (int'(dut.timeout) + G);
    wait_free(bound + 100, clocks);
    result = status;
  endtask

  function automatic logic codes_are(input logic [7:0] dly, input logic [5:0] vref, input logic [NDQ-1:0][3:0] slip);
    return dly_code == dly && vref_code == vref && dut.slip_code == slip
        && dut.regs.dly_shadow == dly && dut.regs.vref_shadow == vref && dut.regs.slip_shadow == slip;
  endfunction

  task automatic write_codes(input logic [7:0] dly, input logic [5:0] vref, input logic [NDQ-1:0][3:0] slip);
    set_reg(5'd3, 16'(dly));
    set_reg(5'd4, 16'(vref));
    for (int n = 0; n < NDQ / 4; n++)
      set_reg(5'(8 + n), {slip[4 * n + 3], slip[4 * n + 2], slip[4 * n + 1], slip[4 * n]});
    repeat (2) @(negedge clk);
  endtask

  // CASES
  int          clocks;
  logic [15:0] result;
  int          landed;
  int          shift [NDQ];
  int          unsigned random_state;

  task automatic case_training_from_reset;
    int    rule_dly;
    int    rule_width;
    string runs;
    begin_case("training from reset");
    train(clocks, result);
    $display("  %0d clocks (bound %0d), status %04h, delay code %0d, Vref code %0d, window %0d codes",
             clocks, bound, result, dly_code, vref_code, result[15:9]);
    for (int i = 0; i < NDQ; i++) $write("%s%0d", i == 0 ? "  slips " : " ", dut.slip_code[i]);
    $display("");
    rule_dly = rule_delay(rule_width, runs);
    $display("  delay codes passing:%s; the rule gives code %0d, window %0d codes", runs, rule_dly, rule_width);
    check(result[1] && !result[2], "trained, not failed");
    check(result[15:9] >= 7'd8, $sformatf("window of %0d codes, 8 or more", result[15:9]));
    check(int'(dly_code) == rule_dly && int'(result[15:9]) == rule_width,
          $sformatf("delay code %0d and window %0d, the sweep's rule gives %0d and %0d", dly_code, result[15:9],
                    rule_dly, rule_width));
    check(clocks <= bound, $sformatf("%0d clocks within the bound of %0d", clocks, bound));
    trained_dly  = dly_code;
    trained_vref = vref_code;
    trained_slip = dut.slip_code;
    check(codes_are(trained_dly, trained_vref, trained_slip), "trained codes in the registers");
    mission_read(7'h2b, 64);
    $display("  64-word read at the trained codes: %0d bit errors, %0d words late", read_errors, read_late);
    check(read_words == 64 && read_errors == 0 && read_late == 0, "64 words error-free at the fixed latency");
    check(!status[8], "no word missing");
  endtask

  task automatic case_timeout_refused;
    begin_case("TIMEOUT below 16 refused");
    set_reg(5'd5, 16'd0);
    check(status[6] && dut.timeout == 8'd32, "TIMEOUT = 0 refused, 32 kept");
    set_reg(5'd5, 16'd15);
    check(status[6] && dut.timeout == 8'd32, "TIMEOUT = 15 refused");
    set_reg(5'd5, 16'd16);
    check(!status[6] && dut.timeout == 8'd16, "TIMEOUT = 16 accepted, the refusal cleared");
    set_reg(5'd5, 16'd32);
  endtask

  task automatic case_delay_write_during_read;
    logic [7:0] other;
    bit         moved;
    begin_case("DLY written during a read");
    other = (trained_dly >= 8'd96) ? trained_dly - 8'd40 : trained_dly + 8'd40;
    start_read(7'h35, 128);
    moved = 1'b0;
    fork
      collect_read(7'h35, 128, no_shift);
      begin
        repeat (20) @(negedge clk);
        set_reg(5'd3, 16'(other));
        check(!status[6], "DLY write accepted");
      end
      begin
        @(posedge rx_en);
        while (rx_en) begin
          @(posedge clk);
          if (dly_code != trained_dly) moved = 1'b1;
        end
      end
    join
    check(!moved, "delay code held while the strobe ran");
    check(read_words == 128 && read_errors == 0 && read_late == 0,
          $sformatf("read unharmed: %0d words, %0d errors, %0d late", read_words, read_errors, read_late));
    repeat (3) @(negedge clk);
    check(dly_code == other, $sformatf("delay code %0d after the burst, %0d written", dly_code, other));
    set_reg(5'd3, 16'(trained_dly));
    repeat (3) @(negedge clk);
    check(dly_code == trained_dly, "trained delay code written back");
  endtask

  task automatic case_last_word(input int slip_value);
    logic [NDQ-1:0][3:0] slips;
    begin_case($sformatf("last word of a 4-word read at slip %0d", slip_value));
    for (int i = 0; i < NDQ; i++) begin
      slips[i] = 4'(slip_value);
      shift[i] = slip_value - int'(trained_slip[i]);
    end
    write_codes(trained_dly, trained_vref, slips);
    start_read(7'h2b, 4);
    collect_read(7'h2b, 4, shift);
    check(read_words == 4 && read_late == 0, $sformatf("%0d of 4 words, %0d late", read_words, read_late));
    check(read_errors == 0, $sformatf("words are the burst shifted by slip - trained slip: %0d errors", read_errors));
    foreach (no_shift[i]) shift[i] = 0;
    // at both ends of the delay range the words must still arrive, right or wrong
    for (int end_code = 0; end_code < 2; end_code++) begin
      write_codes(end_code == 0 ? 8'd0 : 8'd191, trained_vref, slips);
      start_read(7'h2b, 4);
      collect_read(7'h2b, 4, shift);
      check(read_words == 4 && read_late == 0,
            $sformatf("delay code %0d: %0d of 4 words, %0d late", dly_code, read_words, read_late));
    end
    write_codes(trained_dly, trained_vref, trained_slip);
    check(!status[8], "no word missing");
  endtask

  task automatic case_bit_offset;
    logic [NDQ-1:0][3:0] slips;
    int                  wrong;
    begin_case("random bit offset found by the slip step");
    random_state = 32'd20261220;
    for (int i = 0; i < NDQ; i++) begin
      random_state = random_state * 1103515245 + 12345;
      slips[i] = trained_slip[i] + 4'(1 + (random_state >> 16) % 15);
    end
    write_codes(trained_dly, trained_vref, slips);
    start_read(7'h4c, 16);
    collect_read(7'h4c, 16, no_shift);
    wrong = 0;
    foreach (dq_errors[i]) if (dq_errors[i] > 0) wrong++;
    $display("  offset slips: %0d of %0d DQs in error at the fixed latency", wrong, NDQ);
    check(wrong == NDQ, "every offset DQ fails the seeded compare");
    train(clocks, result);
    $display("  retrained: delay code %0d, Vref code %0d, status %04h", dly_code, vref_code, result);
    for (int i = 0; i < NDQ; i++) $write("%s%0d", i == 0 ? "  slips " : " ", dut.slip_code[i]);
    $display("");
    check(result[1] && !result[2], "retrained");
    if (dly_code == trained_dly)
      check(dut.slip_code == trained_slip, "same delay code, so the same slips as the first training");
    mission_read(7'h4c, 16);
    check(read_words == 16 && read_errors == 0 && read_late == 0, "error-free at the fixed latency after the slip step");
    trained_dly  = dly_code;
    trained_vref = vref_code;
    trained_slip = dut.slip_code;
  endtask

  task automatic case_idle(input bit park_state);
    int     trainings;
    int     leave;
    begin_case($sformatf("idle entry during a read and return, div2 parked in state %0d", park_state));
    trainings = dut.assertions.trainings;
    model.u_strobe.park_state = park_state;
    start_read(7'h19, 64);
    fork
      collect_read(7'h19, 64, no_shift);
      begin
        repeat (12) @(negedge clk);
        set_reg(5'd2, 16'd1);
        check(!status[6] && status[7] && !pd, "IDLE = 1 accepted while the read runs");
      end
    join
    check(read_words == 64 && read_errors == 0 && read_late == 0,
          $sformatf("the read in flight finishes error-free: %0d words, %0d errors", read_words, read_errors));
    repeat (4) @(negedge clk);
    check(pd && status[7] && !rx_en && div_rst, "idle after the burst: pd high, rx_en low, div2 in reset");
    repeat (50) @(negedge clk);
    check(codes_are(trained_dly, trained_vref, trained_slip), "codes kept in idle");
    write_reg(5'd2, 16'd0, leave);
    start_read(7'h5a, ERROR_FREE_WORDS);
    collect_read(7'h5a, ERROR_FREE_WORDS, no_shift);
    if (error_free_from < 0)
      $display("  no error-free word after IDLE = 0");
    else
      $display("  first of %0d error-free words %0d clocks after the edge that wrote IDLE = 0",
               ERROR_FREE_WORDS, error_free_from - leave);
    check(read_words == ERROR_FREE_WORDS && read_errors == 0, $sformatf("%0d errors after idle", read_errors));
    check(error_free_from >= 0 && error_free_from - leave <= IDLE_RETURN_LIMIT,
          error_free_from < 0 ? "no error-free word after IDLE = 0"
                              : $sformatf("error-free %0d clocks after IDLE = 0", error_free_from - leave));
    check(dut.assertions.trainings == trainings && status[1], "no retraining");
    check(codes_are(trained_dly, trained_vref, trained_slip), "codes unchanged");
  endtask

  task automatic case_write;
    int received;
    int frame_errors;
    logic [NDQ-1:0][15:0] sent [16];
    logic [6:0] state [NDQ];
    int taken;
    int errors;
    begin_case("write burst received by the DRAM");
    for (int i = 0; i < lanes; i++) state[i] = 7'h35 ^ 7'(i);
    for (int w = 0; w < word_bits; w++)
      for (int i = 0; i < lanes; i++) begin
        sent[w][i] = prbs_word(state[i]);
        state[i]   = prbs_next(state[i]);
      end
    received     = model.u_dram.write_count;
    frame_errors = model.u_dram.write_frame_errors;
    taken        = 0;
    set_reg(5'd0, 16'(16 << 1));
    while (taken < 16 && cycle < 1_000_000_000) begin
      @(negedge clk);
      tx_word = sent[taken];
      @(posedge clk);
      if (tx_ready) taken++;
    end
    wait_free(100, clocks);
    repeat (20) @(negedge clk);
    check(model.u_dram.write_count == received + 16, $sformatf("%0d words received", model.u_dram.write_count - received));
    check(model.u_dram.write_frame_errors == frame_errors, "WDQS frame counted right");
    errors = 0;
    for (int w = 0; w < 16 && received + w < model.u_dram.write_count; w++)
      for (int i = 0; i < lanes; i++)
        errors += $countones(model.u_dram.write_words[received + w][i] ^ sent[w][i]);
    check(errors == 0, $sformatf("%0d bit errors in 256 bits a DQ", errors));
  endtask

  // A training that cannot pass, from codes that differ from the reset values: the DRAM mute
  // (every burst times out), slicer offsets beyond the Vref range (every burst arrives, no code
  // passes, no bounded window) or the DRAM answering from another seed (the slip step finds none).
  typedef enum {MUTE, OFFSETS, SEED} impossible_t;

  task automatic case_training_cannot_pass(input impossible_t reason);
    logic [7:0]          dly;
    logic [5:0]          vref;
    logic [NDQ-1:0][3:0] slips;
    real                 offsets [NDQ][4];
    logic [2:0]          step;
    int                  limit;
    case (reason)
      MUTE:    begin_case("training that cannot pass: the DRAM never answers");
      OFFSETS: begin_case("training that cannot pass: slicer offsets beyond the Vref range");
      default: begin_case("training that cannot pass: the DRAM answers from another seed");
    endcase
    dly  = 8'd77;
    vref = 6'd29;
    for (int i = 0; i < NDQ; i++) slips[i] = 4'(i);
    write_codes(dly, vref, slips);
    if (reason == OFFSETS)
      for (int i = 0; i < NDQ; i++)
        for (int k = 0; k < 4; k++) begin
          offsets[i][k] = model.u_slicer.offset[i][k];
          model.u_slicer.offset[i][k] = 10.0;
        end
    if (reason == SEED) model.u_dram.read_seed = 7'h15;
    train(clocks, result);
    if (reason == OFFSETS)
      for (int i = 0; i < NDQ; i++)
        for (int k = 0; k < 4; k++) model.u_slicer.offset[i][k] = offsets[i][k];
    model.u_dram.read_seed = dut.train.TRAIN_SEED;
    $display("  %0d clocks, status %04h", clocks, result);
    step  = (reason == SEED) ? 3'd2 : 3'd1;
    limit = (reason == MUTE) ? 192 * (int'(dut.timeout) + G) : bound;
    check(!result[1] && result[2] && result[5:3] == step, $sformatf("training failed in step %0d", step));
    check(clocks <= limit, $sformatf("%0d clocks, within %0d", clocks, limit));
    check(codes_are(dly, vref, slips), "every code unchanged");
    write_codes(trained_dly, trained_vref, trained_slip);
  endtask

  // TRACKING ON THE MODEL
  // The RDQS arrival moves 13 ps later, as the strobe path's delay does at tt with the supply 2 %
  // and the junction 20 C from the training point. The windows move down and tracking must
  // follow until the late probe passes again. A training at the moved point then gives the
  // bench its own sweep, whose passing run must end exactly at the late probe's code.
  localparam real DRIFT_PS = 13.0;
  localparam int  TRACK_PAIRS = 12;

  int         pairs = 0;
  int         probe_starts = 0;
  logic [7:0] late_probe;
  logic [7:0] early_probe;

  always @(posedge clk) begin
    if (dut.track.decide) pairs <= pairs + 1;
    if (dut.burst_start && !dut.training) begin
      probe_starts <= probe_starts + 1;
      if (dut.track.state == 3'd1) late_probe <= dly_code;
      else                         early_probe <= dly_code;
    end
  end

  task automatic run_pairs(input int count);
    int target;
    int limit;
    target = pairs + count;
    limit  = count * (64 + 2 * (int'(dut.timeout) + G));
    while (pairs < target && limit > 0) begin
      @(negedge clk);
      limit--;
    end
    check(pairs >= target, $sformatf("%0d of %0d probe pairs", pairs - target + count, count));
    repeat (3) @(negedge clk);
  endtask

  task automatic case_tracking;
    int         reach;
    logic [7:0] start_dly;
    logic [7:0] tracked;
    logic [7:0] settled;
    int         right;
    int         rule_dly;
    int         rule_width;
    string      runs;
    begin_case("tracking after a drift of the strobe's arrival");
    reach = int'(status[15:10]) - 4;
    start_dly = dly_code;
    set_reg(5'd6, 16'(1 << 6 | 4 << 1 | 1));
    check(!status[6], "TRACK on, guard 4, 64 clocks between pairs");
    run_pairs(2);
    $display("  no drift: DLY %0d, probes at %0d and %0d, W / 2 - g = %0d", dly_code, late_probe, early_probe, reach);
    check(int'(late_probe) == int'(start_dly) + reach && int'(early_probe) == int'(start_dly) - reach,
          "probes at DLY + (W / 2 - g) and DLY - (W / 2 - g)");
    check(dly_code == start_dly && dut.dly_shadow == start_dly, "no drift, no move");

    model.u_dram.rdqs_delay += DRIFT_PS;
    run_pairs(TRACK_PAIRS);
    tracked = dut.dly_shadow;
    run_pairs(3);
    settled = dut.dly_shadow;
    $display("  RDQS %.1f ps later: DLY %0d after %0d pairs, %0d after 3 more", DRIFT_PS, tracked, TRACK_PAIRS, settled);
    check(tracked < start_dly && settled == tracked, "DLY moved down and settled");
    check(dut.track.lost == 1'b0, "tracking not lost");
    $display("  STATUS2 %0d after the drift (bit 1: a move could not be made)",
             {dut.track.blocked, dut.track.lost});

    set_reg(5'd6, 16'(1 << 6 | 4 << 1));
    repeat (4 * (int'(dut.timeout) + G)) @(negedge clk);
    mission_read(7'h61, 64);
    $display("  64-word read at the tracked code: %0d bit errors, %0d words late", read_errors, read_late);
    check(read_words == 64 && read_errors == 0 && read_late == 0, "64 words error-free at the tracked code");

    train(clocks, result);
    rule_dly = rule_delay(rule_width, runs);
    right = int'(tracked) + reach;
    $display("  retrained at the moved point: delay codes passing:%s; DLY %0d, window %0d", runs, dly_code, result[15:9]);
    check(result[1] && !result[2], "retrained at the moved point");
    check(right < 191 && sweep_pass[right] && !sweep_pass[right + 1],
          $sformatf("the late probe at code %0d is the last passing code of its run", right));
    check(sweep_pass[int'(tracked) > reach ? int'(tracked) - reach : 0], "the early probe's code passes");
    $display("  tracked DLY %0d, retrained DLY %0d", tracked, dly_code);

    // back to the training point and its codes for the cases after this one
    model.u_dram.rdqs_delay -= DRIFT_PS;
    write_codes(trained_dly, trained_vref, trained_slip);
    check(codes_are(trained_dly, trained_vref, trained_slip), "codes of the first training written back");
  endtask

  // RUN
  int  assertion_failures;
  bit  mute;

  task automatic report;
    assertion_failures = dut.assertions.failures;
    $display("checks = %0d", checks);
    $display("assertion_failures = %0d", assertion_failures);
    $display("failures = %0d", failures + assertion_failures);
    $display("cases = %0d", cases);
  endtask

  // A hang is a failure: the bench stops at a clock count that every case leaves far behind.
  localparam int CLOCK_LIMIT = 200000;

  always @(posedge clk)
    if (cycle == CLOCK_LIMIT) begin
      check(1'b0, $sformatf("bench still running after %0d clocks", CLOCK_LIMIT));
      report();
      $finish;
    end

  initial begin
    mute = $test$plusargs("dram_mute");
    foreach (no_shift[i]) no_shift[i] = 0;
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_free(100, clocks);

    if (mute)
      case_training_cannot_pass(MUTE);
    else begin
      case_training_from_reset();
      case_timeout_refused();
      case_delay_write_during_read();
      case_last_word(1);
      case_last_word(15);
      case_bit_offset();
      case_idle(1'b0);
      case_idle(1'b1);
      case_write();
      case_tracking();
      case_training_cannot_pass(OFFSETS);
      case_training_cannot_pass(SEED);
    end

    // the assertions look a few clocks behind the last case
    repeat (10) @(negedge clk);
    report();
    $finish;
  end

endmodule
