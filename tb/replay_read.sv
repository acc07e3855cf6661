// Replays digitised slicer and rck events through hs_deser and checks the words with hs_prbs7_chk.
`timescale 1ps/1fs
module replay_read;

  logic [3:0]  q = '0;
  logic [3:0]  rck = '0;      // {rck270, rck180, rck90, rck0}
  logic        rst_n;
  logic [3:0]  slip = '0;
  logic [15:0] word;
  logic        word_valid;

  hs_deser deser (
    .rck0(rck[0]), .rck90(rck[1]), .rck180(rck[2]), .rck270(rck[3]), .rst_n(rst_n),
    .q(q), .slip(slip), .word(word), .word_valid(word_valid)
  );

  // CHECKER ON RCK0
  logic [6:0]  seed = 7'h7f;
  logic        check_rst_n;
  logic        check_start;
  logic        check_valid;
  logic [15:0] err_bits;
  logic [31:0] bits;
  logic        locked;
  int          first;
  int          words;
  int          index;          // words delivered since the last reset release

  assign check_start = word_valid && index == first;
  assign check_valid = word_valid && index >= first && index < first + words;

  hs_prbs7_chk checker_seeded (
    .clk(rck[0]), .rst_n(check_rst_n), .mode(1'b0), .seed(seed), .start(check_start),
    .valid(check_valid), .word(word), .err_bits(err_bits), .bits(bits), .locked(locked)
  );

  longint total_errors = 0;
  longint total_bits = 0;

  always @(posedge rck[0] or negedge rst_n)
    if (!rst_n)
      index <= 0;
    else if (word_valid) begin
      $display("word %0d %04h", index, word);
      index <= index + 1;
      // the checker clears its counts at each start, so keep the last burst's
      if (check_start) begin
        total_errors += longint'(err_bits);
        total_bits   += longint'(bits);
      end
    end

  // BURSTS
  int bursts = 0;

  task automatic close_burst;
    if (bursts > 0 && index < first + words)
      $fatal(1, "replay_read: error: burst %0d delivered %0d words, %0d needed", bursts, index, first + words);
  endtask

  always @(posedge rst_n) bursts++;

  // EVENT FILE
  string  events_name;
  int     events;
  string  line;
  int     line_number = 0;
  int     fields;
  string  field_time, field_q, field_rck, field_rst;
  longint event_time;
  longint now = 0;
  logic   first_event = 1'b1;
  logic [3:0] value_q, value_rck;
  logic       value_rst;
  logic [31:0] seed_arg;
  int          slip_arg;

  function automatic logic is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  task automatic parse_time(input string text, output logic ok, output longint value);
    ok    = text.len() > 0 && text.len() <= 18;
    value = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9") ok = 1'b0;
      value = value * 10 + longint'(text[i]) - 64'd48;
    end
  endtask

  // Binary digits, the first one the most significant.
  task automatic parse_bits(input string text, input int width, output logic ok, output logic [3:0] value);
    ok    = text.len() == width;
    value = '0;
    for (int i = 0; i < text.len() && i < width; i++) begin
      if (text[i] != "0" && text[i] != "1") ok = 1'b0;
      value[width - 1 - i] = (text[i] == "1");
    end
  endtask

  logic [3:0] rst_digit;
  logic       ok_time, ok_q, ok_rck, ok_rst;

  initial begin
    if (!$value$plusargs("events=%s", events_name)) $fatal(1, "replay_read: error: +events=<file> missing");
    if (!$value$plusargs("slip=%d", slip_arg)) $fatal(1, "replay_read: error: +slip=<n> missing");
    if (!$value$plusargs("first=%d", first)) $fatal(1, "replay_read: error: +first=<n> missing");
    if (!$value$plusargs("words=%d", words)) $fatal(1, "replay_read: error: +words=<n> missing");
    if (!$value$plusargs("seed=%h", seed_arg)) $fatal(1, "replay_read: error: +seed=<hex> missing");
    if (slip_arg < 0 || slip_arg > 15) $fatal(1, "replay_read: error: +slip=%0d is not 0..15", slip_arg);
    if (first < 0 || words <= 0) $fatal(1, "replay_read: error: +first=%0d +words=%0d", first, words);
    if (seed_arg == 0 || seed_arg > 32'h7f) $fatal(1, "replay_read: error: seed %0h is not 1..7f", seed_arg);
    seed = seed_arg[6:0];
    slip = slip_arg[3:0];

    events = $fopen(events_name, "r");
    if (events == 0) $fatal(1, "replay_read: error: cannot open %s", events_name);

    check_rst_n = 1'b0;
    while ($fgets(line, events) > 0) begin
      line_number++;

      // count the fields, then skip comments and blank lines
      fields = 0;
      for (int i = 0; i < line.len(); i++)
        if (!is_space(line[i]) && (i == 0 || is_space(line[i - 1]))) fields++;
      if (fields == 0) continue;
      void'($sscanf(line, "%s", field_time));
      if (field_time[0] == "#") continue;
      if (fields == 4) void'($sscanf(line, "%s %s %s %s", field_time, field_q, field_rck, field_rst));

      parse_time(field_time, ok_time, event_time);
      parse_bits(field_q, 4, ok_q, value_q);
      parse_bits(field_rck, 4, ok_rck, value_rck);
      parse_bits(field_rst, 1, ok_rst, rst_digit);
      if (fields != 4 || !ok_time || !ok_q || !ok_rck || !ok_rst)
        $fatal(1, "replay_read: error: %s line %0d cannot be parsed: %s", events_name, line_number, line);
      value_rst = rst_digit[0];

      if (first_event) begin
        if (event_time != 0 || value_rst)
          $fatal(1, "replay_read: error: %s must start at time 0 with rst_n low", events_name);
        first_event = 1'b0;
      end else begin
        if (event_time <= now)
          $fatal(1, "replay_read: error: %s line %0d: time %0d fs does not increase", events_name, line_number,
                 event_time);
        #(real'(event_time - now) / 1000.0);
        now = event_time;
      end

      if (rst_n === 1'b1 && !value_rst) close_burst();
      rst_n = value_rst;
      q     = value_q;
      rck   = value_rck;
      check_rst_n = 1'b1;
    end
    $fclose(events);
    if (first_event) $fatal(1, "replay_read: error: %s holds no events", events_name);
    #1;

    if (rst_n === 1'b1) close_burst();
    if (bursts == 0) $fatal(1, "replay_read: error: %s releases no reset", events_name);
    total_errors += longint'(err_bits);
    total_bits   += longint'(bits);
    $display("rd_errors = %0d", total_errors);
    $display("rd_bits = %0d", total_bits);
    $finish;
  end

endmodule
