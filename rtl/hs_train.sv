// Training sequencer: strobe delay sweep, word alignment and Vref sweep on 4-word reads.
module hs_train #(
  parameter int         NDQ        = 16,
  parameter logic [6:0] TRAIN_SEED = 7'h7f
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [6:0]           room,            // codes DLY should keep from each end of the line

  // BURSTS
  output logic                 burst_req,
  input  logic                 burst_start,     // rd_cmd raised for the request
  input  logic                 burst_done,      // burst over, rck domain in reset
  input  logic                 burst_complete,  // every word arrived before the time-out
  input  logic                 word_valid,
  input  logic [1:0]           word_index,
  input  logic [NDQ-1:0][15:0] words,

  // CODES ON TRIAL
  input  logic [5:0]           vref_before,
  output logic                 training,
  output logic [7:0]           trial_dly,
  output logic [5:0]           trial_vref,
  output logic [NDQ-1:0][3:0]  trial_slip,

  // RESULT
  output logic                 done,            // one clock, trial codes hold the result if passed
  output logic                 passed,
  output logic [2:0]           fail_step,       // 1 delay, 2 slip, 3 Vref
  output logic [7:0]           window,          // delay window width in codes
  output logic                 no_room,         // with a pass: no window left DLY its room
  output logic                 probe_pass       // verdict on a burst outside training
);

  localparam logic [7:0] DLY_LAST   = 8'd191;
  localparam logic [7:0] WINDOW_MIN = 8'd8;
  localparam logic [3:0] SWEEP_SLIP = 4'd15;     // words 0 to 2 hold data bits at every first-bit position
  localparam logic [3:0] RETRIES    = 4'd8;      // step 1 bursts repeated in one training
  localparam int         SLOTS      = 4;         // bounded runs kept for the choice of window

  typedef enum logic [1:0] {STOPPED, REQUEST, WAITING, CHOOSE} state_t;

  state_t     state;
  logic [1:0] step;
  logic [7:0] code;                              // delay code, slip or Vref code on trial

  // CHECKERS
  // Step 1 locks on word 0 and compares words 1 and 2. Word 3 may hold postamble bits at
  // slip 8, so it must only arrive. Step 2 compares word 0, step 3 all four words. Between
  // trainings the checkers judge tracking probes by step 3's rules at the trained slips, so
  // a probe that lands in the next UI's window fails.
  logic [NDQ-1:0]        dq_pass;
  logic [NDQ-1:0]        err_bits;
  logic [NDQ-1:0][6:0]   bits;
  logic [NDQ-1:0]        locked;
  logic                  check_valid;
  logic                  sweep_rules;
  logic                  slip_rules;

  assign sweep_rules = state != STOPPED && step == 2'd1;
  assign slip_rules  = state != STOPPED && step == 2'd2;

  always_comb
    if (sweep_rules)
      check_valid = word_valid && word_index <= 2'd2;
    else if (slip_rules)
      check_valid = word_valid && word_index == 2'd0;
    else
      check_valid = word_valid;

  for (genvar i = 0; i < NDQ; i++) begin : dq
    hs_prbs7_chk #(.ERR_WIDTH(1), .BITS_WIDTH(7)) prbs_check (
      .clk(clk), .rst_n(rst_n), .mode(sweep_rules), .seed(TRAIN_SEED ^ 7'(i)),
      .start(burst_start), .valid(check_valid), .word(words[i]),
      .err_bits(err_bits[i]), .bits(bits[i]), .locked(locked[i])
    );

    assign dq_pass[i] = !err_bits[i]
                        && (sweep_rules ? locked[i] && bits[i] == 7'd32
                          : slip_rules  ? bits[i] == 7'd16
                          :               bits[i] == 7'd64);
  end

  logic all_pass;
  assign all_pass   = burst_complete && &dq_pass;
  assign probe_pass = all_pass;

  // PASSING RUNS
  logic       in_run;
  logic [7:0] run_start;
  logic [7:0] run_length;
  logic       last_code;
  logic       run_end;

  assign last_code = (step == 2'd1) ? code == DLY_LAST : code == 8'd63;
  assign run_end   = in_run && !all_pass;

  // RETRY
  // A failing delay code after a passing one is tried once more before it ends the run, so
  // one lost burst cannot split a window. A real right edge fails twice.
  logic       retrying;
  logic [3:0] retries;
  logic       retry;

  assign retry = step == 2'd1 && run_end && !retrying && retries != RETRIES;

  // DELAY WINDOWS
  // W is the widest run with a failing code on each side. A bounded run narrower than W - 2
  // is no window, so each new W drops the kept runs it rules out, and the slots hold the
  // remaining runs in sweep order. The run that starts at code 0 is kept apart: its left edge
  // lies below the line, so it is a window when R - W / 2 still falls on the line.
  logic [7:0]             widest;
  logic [SLOTS-1:0]       slot_valid;
  logic [SLOTS-1:0][7:0]  slot_right;
  logic [SLOTS-1:0][7:0]  slot_width;
  logic                   cut_found;
  logic [7:0]             cut_right;

  logic                   bounded_end;
  logic [7:0]             run_width;
  logic [7:0]             next_widest;
  logic [SLOTS-1:0]       next_valid;
  logic [SLOTS-1:0][7:0]  next_right;
  logic [SLOTS-1:0][7:0]  next_width;

  assign bounded_end = step == 2'd1 && run_end && !retry && run_start != '0;
  assign run_width   = code - run_start;
  assign next_widest = bounded_end && run_width > widest ? run_width : widest;

  always_comb begin
    int kept;
    kept       = 0;
    next_valid = '0;
    next_right = slot_right;
    next_width = slot_width;
    for (int i = 0; i < SLOTS; i++)
      if (slot_valid[i] && {1'b0, slot_width[i]} + 9'd2 >= {1'b0, next_widest}) begin
        next_valid[kept] = 1'b1;
        next_right[kept] = slot_right[i];
        next_width[kept] = slot_width[i];
        kept++;
      end
    if (kept < SLOTS && {1'b0, run_width} + 9'd2 >= {1'b0, next_widest}) begin
      next_valid[kept] = 1'b1;
      next_right[kept] = code - 8'd1;
      next_width[kept] = run_width;
    end
  end

  // CHOICE OF WINDOW
  // DLY is R - W / 2 of the earliest window, R its last passing code, that keeps room codes
  // from each end of the line for tracking, or of the earliest window if none does. In a
  // bounded run at least W - 2 wide, with W at least 8, R - W / 2 never falls below the run's
  // first code.
  logic [7:0] half;
  logic [7:0] room_top;
  logic       cut_fits;
  logic [7:0] cut_centre;
  logic [7:0] first_centre;
  logic       room_found;
  logic [7:0] room_centre;

  function automatic logic leaves_room(input logic [7:0] centre, input logic [6:0] codes, input logic [7:0] top);
    return centre >= 8'(codes) && centre <= top;
  endfunction

  assign half         = widest >> 1;
  assign room_top     = DLY_LAST - 8'(room);
  assign cut_fits     = cut_found && cut_right >= half;
  assign cut_centre   = cut_right - half;
  assign first_centre = cut_fits ? cut_centre : slot_right[0] - half;

  always_comb begin
    room_found   = 1'b0;
    room_centre  = first_centre;
    for (int i = SLOTS - 1; i >= 0; i--)
      if (slot_valid[i] && leaves_room(slot_right[i] - half, room, room_top)) begin
        room_found  = 1'b1;
        room_centre = slot_right[i] - half;
      end
    if (cut_fits && leaves_room(cut_centre, room, room_top)) begin
      room_found  = 1'b1;
      room_centre = cut_centre;
    end
  end

  // VREF RUNS
  // A Vref run may end at the DAC's ends.
  logic       candidate;
  logic [7:0] candidate_start;
  logic [7:0] candidate_length;
  logic [7:0] best_start;
  logic [7:0] best_length;
  logic [7:0] next_best_start;
  logic [7:0] next_best_length;
  logic [5:0] centre;
  logic [7:0] delay_window;
  logic       cramped;

  always_comb begin
    candidate        = step == 2'd3 && (run_end || (all_pass && last_code));
    candidate_start  = in_run ? run_start : code;
    candidate_length = run_end ? run_length : in_run ? run_length + 8'd1 : 8'd1;

    next_best_start  = best_start;
    next_best_length = best_length;
    if (candidate && candidate_length > best_length) begin
      next_best_start  = candidate_start;
      next_best_length = candidate_length;
    end
  end

  assign centre = next_best_start[5:0] + 6'((next_best_length - 8'd1) >> 1);

  // SLIP SEARCH
  logic [NDQ-1:0] found;
  logic [NDQ-1:0] next_found;
  assign next_found = found | (dq_pass & {NDQ{burst_complete}});

  // SEQUENCE
  assign burst_req = state == REQUEST;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= STOPPED;
      step         <= 2'd0;
      code         <= '0;
      training     <= 1'b0;
      trial_dly    <= '0;
      trial_vref   <= '0;
      trial_slip   <= '0;
      done         <= 1'b0;
      passed       <= 1'b0;
      fail_step    <= 3'd0;
      window       <= '0;
      no_room      <= 1'b0;
      delay_window <= '0;
      cramped      <= 1'b0;
      in_run       <= 1'b0;
      run_start    <= '0;
      run_length   <= '0;
      retrying     <= 1'b0;
      retries      <= '0;
      widest       <= '0;
      slot_valid   <= '0;
      slot_right   <= '0;
      slot_width   <= '0;
      cut_found    <= 1'b0;
      cut_right    <= '0;
      best_start   <= '0;
      best_length  <= '0;
      found        <= '0;
    end else begin
      done     <= 1'b0;
      training <= state != STOPPED || done;

      case (state)
        STOPPED:
          if (start) begin
            state       <= REQUEST;
            step        <= 2'd1;
            code        <= '0;
            training    <= 1'b1;
            trial_dly   <= '0;
            trial_vref  <= vref_before;
            trial_slip  <= {NDQ{SWEEP_SLIP}};
            in_run      <= 1'b0;
            retrying    <= 1'b0;
            retries     <= '0;
            widest      <= '0;
            slot_valid  <= '0;
            cut_found   <= 1'b0;
            best_length <= '0;
            best_start  <= '0;
          end

        REQUEST:
          if (burst_start)
            state <= WAITING;

        WAITING:
          if (burst_done && retry) begin
            state    <= REQUEST;
            retrying <= 1'b1;
            retries  <= retries + 4'd1;
          end else if (burst_done) begin
            state    <= REQUEST;
            retrying <= 1'b0;

            // runs of steps 1 and 3
            if (all_pass) begin
              in_run     <= 1'b1;
              run_start  <= in_run ? run_start : code;
              run_length <= in_run ? run_length + 8'd1 : 8'd1;
            end else
              in_run <= 1'b0;
            best_start  <= next_best_start;
            best_length <= next_best_length;
            if (bounded_end) begin
              widest     <= next_widest;
              slot_valid <= next_valid;
              slot_right <= next_right;
              slot_width <= next_width;
            end
            if (step == 2'd1 && run_end && run_start == '0) begin
              cut_found <= 1'b1;
              cut_right <= code - 8'd1;
            end

            case (step)
              2'd1:
                if (!last_code) begin
                  code      <= code + 8'd1;
                  trial_dly <= code + 8'd1;
                end else
                  state <= CHOOSE;

              2'd2: begin
                found <= next_found;
                for (int i = 0; i < NDQ; i++)
                  if (!found[i]) trial_slip[i] <= dq_pass[i] && burst_complete ? code[3:0] : code[3:0] + 4'd1;
                if (&next_found) begin
                  step        <= 2'd3;
                  code        <= '0;
                  trial_vref  <= '0;
                  in_run      <= 1'b0;
                  best_length <= '0;
                  best_start  <= '0;
                end else if (code == 8'd15) begin
                  state     <= STOPPED;
                  done      <= 1'b1;
                  passed    <= 1'b0;
                  fail_step <= 3'd2;
                end else
                  code <= code + 8'd1;
              end

              default:
                if (!last_code) begin
                  code       <= code + 8'd1;
                  trial_vref <= code[5:0] + 6'd1;
                end else begin
                  state  <= STOPPED;
                  done   <= 1'b1;
                  passed <= next_best_length != '0;
                  if (next_best_length != '0) begin
                    trial_vref <= centre;
                    fail_step  <= 3'd0;
                    window     <= delay_window;
                    no_room    <= cramped;
                  end else
                    fail_step <= 3'd3;
                end
            endcase
          end

        // the sweep's last burst has been booked
        CHOOSE:
          if (widest >= WINDOW_MIN) begin
            state        <= REQUEST;
            step         <= 2'd2;
            code         <= '0;
            trial_dly    <= room_found ? room_centre : first_centre;
            trial_slip   <= '0;
            delay_window <= widest;
            cramped      <= !room_found;
            found        <= '0;
          end else begin
            state     <= STOPPED;
            done      <= 1'b1;
            passed    <= 1'b0;
            fail_step <= 3'd1;
          end

        default:
          state <= STOPPED;
      endcase
    end

endmodule
