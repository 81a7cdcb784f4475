module tayra_gearbox_rx (
  input  logic clk100, clk200, rst100_n, rst200_n,
  input  logic [7:0] byte_data,
  input  logic byte_valid,
  input  logic [3:0] shift,
  output logic [23:0] snapshot,
  output logic snapshot_new
);

  localparam logic [1:0] IDLE_CYCLES = 2'd3;

  logic [15:0] history;
  logic [1:0] burst_bytes, idle;
  logic odd_byte;

  // Every second byte of a burst ends a word, the odd bytes for shift 0 to 7 and the even ones for
  // 8 to 15. Both are kept, so a new shift takes effect with the next word. A word may use only bytes
  // of its own burst, because the bytes before its first belong to the previous burst.
  logic [23:0] bits [2];
  logic toggle [2], seen [2], whole [2];

  // bits in order of arrival from bit 0; the first byte after four clk200 cycles without one starts a burst
  always_ff @(posedge clk200 or negedge rst200_n)
    if (!rst200_n) begin
      history <= 16'h0;
      burst_bytes <= 2'd0;
      idle <= 2'd0;
      odd_byte <= 1'b0;
      for (int parity = 0; parity < 2; parity++) begin
        bits[parity] <= 24'h0;
        toggle[parity] <= 1'b0;
        whole[parity] <= 1'b0;
      end
    end else if (byte_valid) begin
      history <= {byte_data, history[15:8]};
      idle <= 2'd0;
      odd_byte <= ~odd_byte;
      if (burst_bytes != 2'd2) burst_bytes <= burst_bytes + 2'd1;
      if (burst_bytes != 2'd0) begin
        bits[odd_byte] <= {byte_data, history};
        whole[odd_byte] <= burst_bytes[1];
        toggle[odd_byte] <= ~toggle[odd_byte];
      end
    end else if (idle != IDLE_CYCLES) idle <= idle + 2'd1;
    else begin
      burst_bytes <= 2'd0;
      odd_byte <= 1'b0;
    end

  // words of one parity are at least 10 ns apart, so clk100 takes each exactly once; the shift picks
  // between the two after they are taken, so a new shift applies to the very next word
  logic [23:0] held [2];
  logic fresh [2], held_whole [2], pick;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n)
      for (int parity = 0; parity < 2; parity++) begin
        seen[parity] <= 1'b0;
        held[parity] <= 24'h0;
        held_whole[parity] <= 1'b0;
        fresh[parity] <= 1'b0;
      end
    else
      for (int parity = 0; parity < 2; parity++) begin
        seen[parity] <= toggle[parity];
        fresh[parity] <= toggle[parity] != seen[parity];
        if (toggle[parity] != seen[parity]) begin
          held[parity] <= bits[parity];
          held_whole[parity] <= whole[parity];
        end
      end

  assign pick = !shift[3];
  assign snapshot = held[pick];
  assign snapshot_new = fresh[pick] && (shift[2:0] == 3'd0 || held_whole[pick]);

endmodule
