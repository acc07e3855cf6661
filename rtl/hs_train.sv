// Training sequencer: strobe delay sweep, word alignment and Vref sweep on 4-word reads.
module hs_train #(
  parameter int         NDQ        = 16,
  parameter logic [6:0] TRAIN_SEED = 7'h7f
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,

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
  output logic [1:0]           fail_step,       // 1 delay, 2 slip, 3 Vref
  output logic [7:0]           window,          // delay window width in codes
  output logic                 probe_pass       // step 1's verdict on a burst outside training
);

  localparam logic [7:0] DLY_LAST   = 8'd191;
  localparam logic [7:0] WINDOW_MIN = 8'd8;
  localparam logic [3:0] SWEEP_SLIP = 4'd15;     // words 0 to 2 hold data bits at every first-bit position

  typedef enum logic [1:0] {STOPPED, REQUEST, WAITING} state_t;

  state_t     state;
  logic [1:0] step;
  logic [7:0] code;                              // delay code, slip or Vref code on trial

  // CHECKERS
  // Step 1 locks on word 0 and compares words 1 and 2. Word 3 may hold postamble bits at
  // slip 8, so it must only arrive. Step 2 compares word 0, step 3 all four words. Between
  // trainings the checkers judge tracking probes by step 1's rules.
  logic [NDQ-1:0]        dq_pass;
  logic [NDQ-1:0]        err_bits;
  logic [NDQ-1:0][6:0]   bits;
  logic [NDQ-1:0]        locked;
  logic                  check_valid;
  logic                  sweep_rules;

  assign sweep_rules = step == 2'd1 || state == STOPPED;

  always_comb
    if (sweep_rules)
      check_valid = word_valid && word_index <= 2'd2;
    else if (step == 2'd2)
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
                          : step == 2'd2 ? bits[i] == 7'd16
                          :                bits[i] == 7'd64);
  end

  logic all_pass;
  assign all_pass = burst_complete && &dq_pass;
  assign probe_pass = all_pass;

  // PASSING RUNS
  // A delay window needs a failing code on each side. A Vref run may end at the DAC's ends.
  logic       in_run;
  logic       run_left;                           // a failing code precedes the run
  logic [7:0] run_start;
  logic [7:0] run_length;
  logic [7:0] best_start;
  logic [7:0] best_length;
  logic       last_code;
  logic [7:0] delay_window;

  assign last_code = (step == 2'd1) ? code == DLY_LAST : code == 8'd63;

  logic       candidate;
  logic [7:0] candidate_start;
  logic [7:0] candidate_length;
  logic [7:0] next_best_start;
  logic [7:0] next_best_length;

  always_comb begin
    candidate        = 1'b0;
    candidate_start  = run_start;
    candidate_length = run_length;
    if (in_run && !all_pass)
      candidate = (step == 2'd1) ? run_left : 1'b1;
    else if (step == 2'd3 && all_pass && last_code) begin
      candidate        = 1'b1;
      candidate_start  = in_run ? run_start : code;
      candidate_length = in_run ? run_length + 8'd1 : 8'd1;
    end

    next_best_start  = best_start;
    next_best_length = best_length;
    if (candidate && candidate_length > best_length) begin
      next_best_start  = candidate_start;
      next_best_length = candidate_length;
    end
  end

  logic [7:0] centre;
  assign centre = next_best_start + ((next_best_length - 8'd1) >> 1);

  // EARLIEST DELAY WINDOW
  // The strobe path's delay moves with the supply, so DLY sits in the earliest window that ends
  // in a failing code: R - W / 2, with R its last passing code and W the widest bounded window,
  // rounded as centre is. A run reaching DLY_LAST has no right edge. Where R - W / 2 falls below
  // the run's first code (below code 0, or a run cut short by a lone failing code), centre serves.
  logic       early_found;
  logic [7:0] early_right;
  logic [7:0] early_start;
  logic       early_end;
  logic       next_early_found;
  logic [7:0] next_early_right;
  logic [7:0] next_early_start;
  logic [8:0] early_centre;
  logic [7:0] delay_centre;

  assign early_end        = step == 2'd1 && in_run && !all_pass && !early_found;
  assign next_early_found = early_found || early_end;
  assign next_early_right = early_end ? code - 8'd1 : early_right;
  assign next_early_start = early_end ? run_start : early_start;
  assign early_centre     = {1'b0, next_early_right} - {2'b0, next_best_length[7:1]};
  assign delay_centre     = next_early_found && !early_centre[8] && early_centre[7:0] >= next_early_start
                            ? early_centre[7:0] : centre;

  // SLIP SEARCH
  logic [NDQ-1:0] found;
  logic [NDQ-1:0] next_found;
  assign next_found = found | (dq_pass & {NDQ{burst_complete}});

  // SEQUENCE
  assign burst_req = state == REQUEST;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= STOPPED;
      step        <= 2'd0;
      code        <= '0;
      training    <= 1'b0;
      trial_dly   <= '0;
      trial_vref  <= '0;
      trial_slip  <= '0;
      done        <= 1'b0;
      passed      <= 1'b0;
      fail_step   <= 2'd0;
      window      <= '0;
      delay_window <= '0;
      in_run      <= 1'b0;
      run_left    <= 1'b0;
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
      early_found <= 1'b0;
      early_right <= '0;
      early_start <= '0;
      found       <= '0;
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
            best_length <= '0;
            best_start  <= '0;
            early_found <= 1'b0;
          end

        REQUEST:
          if (burst_start)
            state <= WAITING;

        WAITING:
          if (burst_done) begin
            state <= REQUEST;

            // run bookkeeping, steps 1 and 3
            best_start  <= next_best_start;
            best_length <= next_best_length;
            early_found <= next_early_found;
            early_right <= next_early_right;
            early_start <= next_early_start;
            if (all_pass) begin
              in_run     <= 1'b1;
              run_start  <= in_run ? run_start : code;
              run_length <= in_run ? run_length + 8'd1 : 8'd1;
              run_left   <= in_run ? run_left : code != '0;
            end else
              in_run <= 1'b0;

            case (step)
              2'd1:
                if (!last_code) begin
                  code      <= code + 8'd1;
                  trial_dly <= code + 8'd1;
                end else if (next_best_length >= WINDOW_MIN) begin
                  step       <= 2'd2;
                  code       <= '0;
                  trial_dly  <= delay_centre;
                  trial_slip <= '0;
                  delay_window <= next_best_length;
                  found      <= '0;
                end else begin
                  state     <= STOPPED;
                  done      <= 1'b1;
                  passed    <= 1'b0;
                  fail_step <= 2'd1;
                end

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
                  fail_step <= 2'd2;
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
                    trial_vref <= centre[5:0];
                    fail_step  <= 2'd0;
                    window     <= delay_window;
                  end else
                    fail_step <= 2'd3;
                end
            endcase
          end

        default:
          state <= STOPPED;
      endcase
    end

endmodule
