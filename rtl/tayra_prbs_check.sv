module tayra_prbs_check (
  input  logic [6:0] history,
  input  logic [15:0] word,
  output logic [15:0] errors,
  output logic [6:0] next_history
);

  logic [22:0] bits;

  // self-synchronising, so each bit is predicted from the received bits 6 and 7 before it
  always_comb begin
    bits = {word, history};
    for (int i = 0; i < 16; i++) errors[i] = word[i] ^ bits[i + 1] ^ bits[i];
  end

  assign next_history = word[15:9];

endmodule
