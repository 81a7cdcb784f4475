module tayra_gearbox_rx (
  input  logic clk100, clk200, rst100_n, rst200_n,
  input  logic [7:0] byte_data,
  input  logic byte_valid,
  output logic [31:0] snapshot,
  output logic snapshot_new
);

  logic [23:0] history;
  logic [31:0] pair_bits;
  logic second, toggle, toggle_seen;

  // bits in order of arrival from bit 0, three bytes and the new one so that any boundary can be cut later
  always_ff @(posedge clk200 or negedge rst200_n)
    if (!rst200_n) begin
      history <= 24'h0;
      pair_bits <= 32'h0;
      second <= 1'b0;
      toggle <= 1'b0;
    end else if (byte_valid) begin
      history <= {byte_data, history[23:8]};
      second <= ~second;
      if (second) begin
        pair_bits <= {byte_data, history};
        toggle <= ~toggle;
      end
    end

  // pairs are at least 10 ns apart, so clk100 takes each exactly once
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      toggle_seen <= 1'b0;
      snapshot <= 32'h0;
      snapshot_new <= 1'b0;
    end else begin
      toggle_seen <= toggle;
      snapshot_new <= toggle != toggle_seen;
      if (toggle != toggle_seen) snapshot <= pair_bits;
    end

endmodule
