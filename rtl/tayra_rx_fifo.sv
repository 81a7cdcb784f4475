module tayra_rx_fifo (
  input  logic des_clk, des_rst_n,
  input  logic [7:0] des_data,
  input  logic clk200, rst200_n,
  output logic [7:0] byte_data,
  output logic byte_valid
);

  logic [7:0] entry [4];
  logic [1:0] write_count, write_gray, read_count, synced_gray;

  // write side, on the divided strobe
  always_ff @(posedge des_clk) entry[write_count] <= des_data;

  always_ff @(posedge des_clk or negedge des_rst_n)
    if (!des_rst_n) begin
      write_count <= 2'd0;
      write_gray <= 2'd0;
    end else begin
      write_count <= write_count + 2'd1;
      write_gray <= (write_count + 2'd1) ^ ((write_count + 2'd1) >> 1);
    end

  // Gray pointer crossing
  tayra_sync sync_low (.clk(clk200), .rst_n(rst200_n), .d(write_gray[0]), .q(synced_gray[0]));
  tayra_sync sync_high (.clk(clk200), .rst_n(rst200_n), .d(write_gray[1]), .q(synced_gray[1]));

  // read side, one byte a clk200 cycle; the writer never gets more than three entries ahead
  // because both clocks share one source, so no full flag is kept
  always_ff @(posedge clk200 or negedge rst200_n)
    if (!rst200_n) begin
      read_count <= 2'd0;
      byte_data <= 8'h00;
      byte_valid <= 1'b0;
    end else if (synced_gray != (read_count ^ (read_count >> 1))) begin
      read_count <= read_count + 2'd1;
      byte_data <= entry[read_count];
      byte_valid <= 1'b1;
    end else byte_valid <= 1'b0;

endmodule
