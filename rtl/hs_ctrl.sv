// Top of the slice logic: register port, burst sequencing, training and idle.
module hs_ctrl #(
  parameter int NDQ = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // REGISTER PORT
  input  logic                      reg_we,
  input  logic [4:0]                reg_addr,
  input  logic [15:0]               reg_wdata,
  output logic [15:0]               reg_rdata,
  output logic [15:0]               status,

  // USER DATA
  input  logic [NDQ-1:0][15:0]      tx_word,
  output logic                      tx_ready,
  output logic [NDQ-1:0][15:0]      rx_word,
  output logic                      rx_valid,

  // TO THE ANALOG SIDE
  output logic [NDQ-1:0][15:0]      tx_d,
  output logic                      ld_sync_n,
  output logic                      oe,
  output logic [3:0]                wdqs_e,
  output logic                      pd,
  output logic                      rx_en,
  output logic                      div_rst,
  output logic [7:0]                dly_code,
  output logic [5:0]                vref_code,

  // FROM THE ANALOG SIDE
  input  logic [NDQ-1:0][3:0]       q,
  input  logic                      rck0,
  input  logic                      rck90,
  input  logic                      rck180,
  input  logic                      rck270,

  // TO THE DRAM BENCH
  output logic                      rd_cmd
);

  localparam int         READ_LATENCY = 11;   // rd_cmd sampled at edge n, word k at edge n + 11 + k
  localparam logic [7:0] TRAIN_WORDS  = 8'd4;
  localparam int         PARK_CLOCKS  = 9;    // from edge n until the postamble has reached rck, past the burst's words

  localparam logic [3:0] WDQS_PREAMBLE  = 4'b1100;
  localparam logic [3:0] WDQS_DATA      = 4'b1111;
  localparam logic [3:0] WDQS_POSTAMBLE = 4'b0011;

  typedef enum logic [1:0] {FREE, WRITE, READ} state_t;

  // REGISTERS
  logic                 training;
  logic                 asleep;
  logic                 hold;
  logic                 idle;
  logic                 cmd_pending;
  logic                 cmd_write;
  logic                 cmd_dir;
  logic [7:0]           cmd_length;
  logic                 train_start;
  logic                 idle_enter;
  logic                 idle_leave;
  logic                 refused;
  logic [7:0]           timeout;
  logic                 apply;
  logic [7:0]           trial_dly;
  logic [5:0]           trial_vref;
  logic [NDQ-1:0][3:0]  trial_slip;
  logic                 train_done;
  logic                 train_passed;
  logic [7:0]           dly_shadow;
  logic [5:0]           vref_shadow;
  logic [NDQ-1:0][3:0]  slip_code;
  logic                 track_enable;
  logic [4:0]           track_guard;
  logic [9:0]           track_interval;
  logic                 track_restart;
  logic                 track_lost;
  logic                 track_blocked;
  logic [6:0]           room;
  logic                 use_probe;
  logic [7:0]           probe_dly;
  logic                 dly_up;
  logic                 dly_down;

  hs_regs #(.NDQ(NDQ)) regs (
    .clk(clk), .rst_n(rst_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .status(status),
    .track_enable(track_enable), .track_guard(track_guard), .track_interval(track_interval),
    .track_restart(track_restart), .track_lost(track_lost), .track_blocked(track_blocked), .room(room),
    .dly_shadow(dly_shadow),
    .use_probe(use_probe), .probe_dly(probe_dly), .dly_up(dly_up), .dly_down(dly_down),
    .training(training), .asleep(asleep), .idle(idle), .cmd_pending(cmd_pending),
    .cmd_write(cmd_write), .cmd_dir(cmd_dir), .cmd_length(cmd_length),
    .train_start(train_start), .idle_enter(idle_enter), .idle_leave(idle_leave),
    .refused(refused), .timeout(timeout),
    .apply(apply), .use_trial(training),
    .trial_dly(trial_dly), .trial_vref(trial_vref), .trial_slip(trial_slip),
    .load_trained(train_done && train_passed),
    .vref_shadow(vref_shadow),
    .dly_code(dly_code), .vref_code(vref_code), .slip_code(slip_code)
  );

  // IDLE
  state_t state;
  logic   free;

  assign free = state == FREE && !cmd_pending;

  hs_idle idle_control (
    .clk(clk), .rst_n(rst_n), .idle_enter(idle_enter), .idle_leave(idle_leave),
    .free(free && !training), .pd(pd), .asleep(asleep), .hold(hold), .idle(idle)
  );

  // RECEIVE DATA PATH
  logic                  rck_run;        // rck domain and FIFO out of reset
  logic [NDQ-1:0][15:0]  deser_word;
  logic                  fifo_pop;
  logic                  fifo_empty;
  logic                  fifo_overflow;
  logic [NDQ*16-1:0]     fifo_data;

  assign div_rst = !rck_run;

  // word_valid stays open because the FIFO counts rck0 rises to find word 0.
  for (genvar i = 0; i < NDQ; i++) begin : dq
    /* verilator lint_off PINCONNECTEMPTY */
    hs_deser deser (
      .rck0(rck0), .rck90(rck90), .rck180(rck180), .rck270(rck270), .rst_n(rck_run),
      .q(q[i]), .slip(slip_code[i]), .word(deser_word[i]), .word_valid()
    );
    /* verilator lint_on PINCONNECTEMPTY */
  end

  hs_rx_fifo #(.WIDTH(NDQ * 16)) fifo (
    .rck0(rck0), .wrst_n(rck_run), .wdata(deser_word),
    .clk(clk), .rst_n(rst_n), .clear(!rck_run), .pop(fifo_pop),
    .empty(fifo_empty), .overflow(fifo_overflow), .rdata(fifo_data)
  );

  // TRAINING
  logic                  burst_req;
  logic                  train_req;
  logic                  probe_req;
  logic                  probe_pass;
  logic                  burst_start;
  logic                  burst_done;
  logic                  burst_complete;
  logic                  read_valid;
  logic                  read_train;
  logic [1:0]            read_index;
  logic [2:0]            fail_step;
  logic [7:0]            window;
  logic                  no_room;

  hs_train #(.NDQ(NDQ)) train (
    .clk(clk), .rst_n(rst_n), .start(train_start), .room(room),
    .burst_req(train_req), .burst_start(burst_start), .burst_done(burst_done),
    .burst_complete(burst_complete),
    .word_valid(read_valid && read_train), .word_index(read_index), .words(rx_word),
    .vref_before(vref_shadow), .training(training),
    .trial_dly(trial_dly), .trial_vref(trial_vref), .trial_slip(trial_slip),
    .done(train_done), .passed(train_passed), .fail_step(fail_step), .window(window),
    .no_room(no_room), .probe_pass(probe_pass)
  );

  // Training and tracking never request together: a training start restarts tracking.
  assign burst_req = train_req || probe_req;

  // COMMANDS
  // A command written while a burst is in flight, or while the slice wakes, waits here and
  // is accepted on the edge on which its burst starts.
  logic       pending_dir;
  logic [7:0] pending_length;
  logic       start_command;
  logic       start_dir;
  logic [7:0] start_length;
  logic       start_train;

  assign start_command = state == FREE && !hold && (cmd_pending || cmd_write);
  assign start_dir     = cmd_pending ? pending_dir : cmd_dir;
  assign start_length  = cmd_pending ? pending_length : cmd_length;
  assign start_train   = state == FREE && !hold && !cmd_pending && !cmd_write && burst_req;
  assign apply         = state == FREE && !rck_run;
  assign use_probe     = probe_req && !cmd_pending && !cmd_write;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cmd_pending    <= 1'b0;
      pending_dir    <= 1'b0;
      pending_length <= '0;
    end else if (start_command)
      cmd_pending <= 1'b0;
    else if (cmd_write) begin
      cmd_pending    <= 1'b1;
      pending_dir    <= cmd_dir;
      pending_length <= cmd_length;
    end

  // BURSTS
  logic [9:0] age;                 // clocks since the burst started
  logic [7:0] length;
  logic [7:0] popped;
  logic       missing;             // a word was not there at its fixed latency
  logic       read_end;

  always_comb begin
    fifo_pop = 1'b0;
    if (state == READ && popped < length) begin
      if (read_train)
        fifo_pop = !fifo_empty && age <= 10'(timeout);
      else
        fifo_pop = age >= 10'(1 + READ_LATENCY);
    end
  end

  assign read_end = (popped == length && age >= 10'(PARK_CLOCKS) + 10'(length))
                    || (read_train && age >= 10'(timeout));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= FREE;
      age            <= '0;
      length         <= '0;
      read_train     <= 1'b0;
      popped         <= '0;
      missing        <= 1'b0;
      rd_cmd         <= 1'b0;
      rck_run        <= 1'b0;
      rx_en          <= 1'b0;
      oe             <= 1'b0;
      wdqs_e         <= '0;
      tx_ready       <= 1'b0;
      tx_d           <= '0;
      ld_sync_n      <= 1'b0;
      rx_word        <= '0;
      read_valid     <= 1'b0;
      read_index     <= '0;
      burst_start    <= 1'b0;
      burst_done     <= 1'b0;
      burst_complete <= 1'b0;
    end else begin
      ld_sync_n   <= 1'b1;
      burst_start <= 1'b0;
      burst_done  <= 1'b0;
      read_valid  <= 1'b0;
      age         <= age + 10'd1;

      case (state)
        FREE:
          if (start_command) begin
            if (start_dir)
              state <= READ;
            else
              state <= WRITE;
            age    <= 10'd1;
            length <= start_length;
            popped <= '0;
            read_train <= 1'b0;
            rd_cmd <= start_dir;
          end else if (start_train) begin
            state       <= READ;
            age         <= 10'd1;
            length      <= TRAIN_WORDS;
            popped      <= '0;
            read_train  <= 1'b1;
            rd_cmd      <= 1'b1;
            burst_start <= 1'b1;
          end

        // WRITE
        // oe and a static half word, four preamble cycles, a strobe cycle a bit pair,
        // four postamble cycles, then oe falls one word after the postamble.
        WRITE: begin
          if (age == 10'd1) begin
            oe       <= 1'b1;
            wdqs_e   <= WDQS_PREAMBLE;
            tx_ready <= 1'b1;
          end else if (age <= 10'(length) + 10'd1) begin
            tx_d   <= tx_word;
            wdqs_e <= WDQS_DATA;
            if (age == 10'(length) + 10'd1)
              tx_ready <= 1'b0;
          end else if (age == 10'(length) + 10'd2) begin
            tx_d   <= '0;
            wdqs_e <= WDQS_POSTAMBLE;
          end else if (age == 10'(length) + 10'd3)
            wdqs_e <= '0;
          else begin
            oe    <= 1'b0;
            state <= FREE;
          end
        end

        // READ
        // rd_cmd is sampled at age 1. The static preamble is the word clock from age 4 to 5,
        // and the rck domain leaves reset at its start.
        default: begin
          if (age == 10'd1)
            rd_cmd <= 1'b0;
          if (age == 10'd4) begin
            rck_run <= 1'b1;
            rx_en   <= 1'b1;
          end

          if (fifo_pop) begin
            read_valid <= !fifo_empty;
            read_index <= popped[1:0];
            popped     <= popped + 8'd1;
            if (fifo_empty)
              missing <= 1'b1;
            else
              rx_word <= fifo_data;
          end

          if (read_end) begin
            state          <= FREE;
            rck_run        <= 1'b0;
            rx_en          <= 1'b0;
            burst_done     <= read_train;
            burst_complete <= popped == length;
          end
        end
      endcase

      if (fifo_overflow)
        missing <= 1'b1;
    end

  assign rx_valid = read_valid && !read_train;

  // STATUS
  // Busy covers the clock after training on which the codes return to the registers' values.
  logic       training_last;
  logic       trained;
  logic       train_failed;
  logic [2:0] failed_step;
  logic [6:0] window_codes;       // W, saturating

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trained      <= 1'b0;
      train_failed <= 1'b0;
      failed_step  <= 3'd0;
    end else if (train_start) begin
      trained      <= 1'b0;
      train_failed <= 1'b0;
      failed_step  <= 3'd0;
    end else if (train_done) begin
      trained      <= train_passed;
      train_failed <= !train_passed;
      failed_step  <= fail_step;
    end

  assign window_codes = window > 8'd127 ? 7'd127 : window[6:0];
  assign status       = {window_codes, missing, idle, refused, failed_step, train_failed, trained,
                         state != FREE || cmd_pending || training || training_last || hold};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) training_last <= 1'b0;
    else        training_last <= training;

  // TRACKING
  // A probe takes the slice only when nothing else wants it, and a command written while it
  // waits for its burst starts first with the shadow codes applied.
  hs_track track (
    .clk(clk), .rst_n(rst_n),
    .enable(track_enable), .guard(track_guard), .interval(track_interval), .restart(track_restart),
    .trained(trained), .no_room(train_done && train_passed && no_room), .window(window), .dly(dly_shadow),
    .slice_free(free && !cmd_write && !training && !training_last), .idle(idle),
    .probe_req(probe_req), .probe_dly(probe_dly),
    .burst_start(burst_start), .burst_done(burst_done), .probe_pass(probe_pass),
    .dly_up(dly_up), .dly_down(dly_down), .lost(track_lost), .blocked(track_blocked)
  );

endmodule
