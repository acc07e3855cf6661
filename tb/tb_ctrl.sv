// Testbench for hs_ctrl on the ideal slice: training, mission reads and a training that cannot pass.
`timescale 1ps/1fs
module tb_ctrl;

  localparam int NDQ = 16;
  localparam realtime WORD = 2000.0;
  localparam int READ_LATENCY = 12;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic                 reg_we = 1'b0;
  logic [3:0]           reg_addr = '0;
  logic [15:0]          reg_wdata = '0;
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

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // REGISTER WRITES
  // Inputs change just after a falling clk edge, and the write lands on the next rising edge.
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] value);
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
    write_reg(4'd0, 16'((words << 1) | 1));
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
  task automatic train_on_windows(input string windows, input logic [7:0] dly, input logic [7:0] width);
    int clocks;
    write_reg(4'd1, 16'd1);
    wait_free(272 * (32 + 4) + 10, clocks);
    $display("%s: %0d clocks, status %04h, dly %0d", windows, clocks, status, dly_code);
    check(status[1] && !status[2], $sformatf("%s: training passes", windows));
    check(dly_code == dly, $sformatf("%s: delay code %0d, expected %0d", windows, dly_code, dly));
    check(status[15:8] == width, $sformatf("%s: window %0d codes, expected %0d", windows, status[15:8], width));
  endtask

  // TESTS
  int clocks;
  int errors;
  int late;
  logic [7:0]          dly_before;
  logic [5:0]          vref_before;
  logic [NDQ-1:0][3:0] slip_before;
  int expected_slip;

  initial begin
    if ($test$plusargs("offset_seed")) $display("tb_ctrl: per-DQ bit offsets on");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_free(100, clocks);
    check(!status[0], "free after the wake that follows reset");

    // training from reset
    write_reg(4'd1, 16'd1);
    wait_free(272 * (32 + 4) + 10, clocks);
    $display("training: %0d clocks, status %04h, dly %0d, vref %0d, slip0 %0d", clocks, status,
             dly_code, vref_code, dut.slip_code[0]);
    check(status[1] && !status[2], "training passes on the ideal slice");
    check(dly_code == 8'd47, $sformatf("delay code %0d at the centre of codes 30..64, since the earliest run, 0..2, ends below half a window of 35 codes", dly_code));
    check(status[15:8] == 8'd35, $sformatf("window %0d codes", status[15:8]));
    check(vref_code == 6'd30, $sformatf("Vref code %0d at the centre of codes 12..49", vref_code));
    for (int i = 0; i < NDQ; i++) begin
      expected_slip = 7 + slice.offset[i];
      check(dut.slip_code[i] == 4'(expected_slip), $sformatf("DQ %0d slip %0d, expected %0d", i, dut.slip_code[i], expected_slip));
    end
    check(clocks <= 272 * (32 + 4), "training within its bound");

    // mission reads at the trained codes
    mission_read(7'h2b, 8, errors, late);
    check(errors == 0, $sformatf("mission read of 8 words: %0d bit errors", errors));
    check(late == 0, $sformatf("mission read: %0d words off the fixed latency", late));
    mission_read(7'h11, 1, errors, late);
    check(errors == 0 && late == 0, "mission read of 1 word");

    // a delay write during a read lands after the burst
    write_reg(4'd0, 16'((40 << 1) | 1));
    repeat (10) @(negedge clk);
    write_reg(4'd3, 16'd120);
    check(dly_code == 8'd47, $sformatf("delay code %0d held while the read runs, status %04h", dly_code, status));
    wait_free(200, clocks);
    repeat (2) @(negedge clk);
    check(dly_code == 8'd120, $sformatf("delay code %0d after the read", dly_code));
    write_reg(4'd3, 16'd47);

    // a training that cannot pass keeps the codes
    repeat (4) @(negedge clk);
    dly_before  = dly_code;
    vref_before = vref_code;
    slip_before = dut.slip_code;
    slice.mute  = 1'b1;
    write_reg(4'd1, 16'd1);
    wait_free(272 * (32 + 4) + 10, clocks);
    $display("mute training: %0d clocks, status %04h", clocks, status);
    check(!status[1] && status[2] && status[4:3] == 2'd1, "mute training fails step 1");
    check(dly_code == dly_before && vref_code == vref_before && dut.slip_code == slip_before,
          $sformatf("codes unchanged after a failed training: dly %0d vref %0d, before %0d %0d", dly_code, vref_code, dly_before, vref_before));
    check(clocks <= 192 * (32 + 4), "mute training ends by its time-outs");
    slice.mute = 1'b0;

    // windows of 5 codes are bounded but narrower than 8
    slice.blur = 50.0;
    write_reg(4'd1, 16'd1);
    wait_free(272 * (32 + 4) + 10, clocks);
    $display("narrow windows: %0d clocks, status %04h", clocks, status);
    check(!status[1] && status[2] && status[4:3] == 2'd1, "windows under 8 codes fail step 1");
    check(dut.train.best_length >= 8'd4 && dut.train.best_length <= 8'd7,
          $sformatf("widest bounded window %0d codes, 4 to 7 expected", dut.train.best_length));
    check(dly_code == dly_before && vref_code == vref_before && dut.slip_code == slip_before,
          "codes unchanged after the narrow windows");
    slice.blur = 20.0;

    // the earliest window, cut by code 0: R - W / 2 = 32 - 17
    slice.delay_zero = 40.5;
    train_on_windows("runs 0..32, 60..94, 123..157 and 185..191", 8'd15, 8'd35);

    // a run reaching code 191 has no right edge, and the widest window is not the earliest: 35 - 36 / 2
    slice.delay_zero = 34.25;
    slice.blur       = 19.5;
    train_on_windows("runs 1..35, 63..98, 126..160 and 188..191", 8'd17, 8'd36);
    slice.delay_zero = 100.5;
    slice.blur       = 20.0;

    check(code_moves_running == 0, $sformatf("%0d code moves outside rck reset", code_moves_running));
    check(slice.dropped_edges == 0, $sformatf("%0d strobe edges met div2 in reset", slice.dropped_edges));

    $display("tb_ctrl: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "tb_ctrl failed");
    $display("PASS tb_ctrl");
    $finish;
  end

endmodule
