module tayra_prbs_gen (
  input  logic clk, rst_n, advance,
  output logic [15:0] word
);

  logic [6:0] state;
  logic [15:0] sent;

  // state holds the last seven bits sent, oldest in bit 0
  function automatic logic [22:0] extend(input logic [6:0] last);
    logic [22:0] sequence_bits;
    sequence_bits = {16'h0, last};
    for (int i = 7; i < 23; i++) sequence_bits[i] = sequence_bits[i - 6] ^ sequence_bits[i - 7];
    return sequence_bits;
  endfunction

  assign sent = 16'(extend(state) >> 7);
  assign word = sent;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= 7'h7f;
    else if (advance) state <= sent[15:9];

endmodule
