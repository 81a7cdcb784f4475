module tayra_gearbox_tx (
  input  logic clk100, clk200, rst100_n, rst200_n,
  input  logic [15:0] word,
  input  logic [1:0] word_mode,
  output logic [7:0] ser_data,
  output logic [1:0] mode
);

  localparam logic [1:0] MODE_DRIVE = 2'b01;

  logic beat, beat_seen, postamble;
  logic [7:0] high_byte;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) beat <= 1'b0;
    else beat <= ~beat;

  // the clk200 edge in mid clk100 cycle sees beat changed; it starts the word with its low byte
  // and changes mode with it, so the strobe starts on a word boundary
  always_ff @(posedge clk200 or negedge rst200_n)
    if (!rst200_n) begin
      beat_seen <= 1'b0;
      postamble <= 1'b0;
      high_byte <= 8'hff;
      ser_data <= 8'hff;
      mode <= 2'b00;
    end else begin
      beat_seen <= beat;
      postamble <= 1'b0;
      if (beat != beat_seen) begin
        high_byte <= word[15:8];
        // A burst ends with one byte of ones before the strobe stops. Its edges clock the last data
        // byte out of the receiving deserialiser whatever the divider's phase.
        if (mode == MODE_DRIVE && word_mode != MODE_DRIVE) begin
          ser_data <= 8'hff;
          postamble <= 1'b1;
        end else begin
          ser_data <= word[7:0];
          mode <= word_mode;
        end
      end else begin
        ser_data <= high_byte;
        if (postamble) begin
          ser_data <= 8'hff;
          mode <= word_mode;
        end
      end
    end

endmodule
