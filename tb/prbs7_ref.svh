// PRBS7 reference words for the testbenches, written apart from the RTL generator it checks.
function automatic logic [15:0] prbs_word(input logic [6:0] state);
  logic [6:0] s;
  s = state;
  for (int i = 0; i < 16; i++) begin
    prbs_word[i] = s[6];
    s = {s[5:0], s[6] ^ s[5]};
  end
endfunction

function automatic logic [6:0] prbs_next(input logic [6:0] state);
  logic [6:0] s;
  s = state;
  for (int i = 0; i < 16; i++)
    s = {s[5:0], s[6] ^ s[5]};
  return s;
endfunction
