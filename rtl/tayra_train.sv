module tayra_train (
  input  logic clk, rst_n, role,
  input  logic zq_done,
  output logic zq_start,
  input  logic duty_hi,
  output logic duty_clk,
  input  logic [23:0] rx_snapshot,
  input  logic rx_new,
  output logic [15:0] rx_data,
  input  logic send,
  input  logic [15:0] tx_word,
  output logic [15:0] tx_data,
  output logic [1:0] tx_mode,
  output logic [5:0] vref_code, dqs_vref_code,
  output logic [5:0] window_low, window_high,
  output logic [3:0] shift,
  output logic aligned,
  output logic train_done, train_fail, vref_empty,
  output logic [2:0] state_code,
  output logic [15:0] train_cycles
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [15:0] MARKER = 16'ha5c3;
  localparam logic [1:0] MODE_OFF = 2'b00;
  localparam logic [1:0] MODE_DRIVE = 2'b01;
  localparam logic [1:0] MODE_ODT = 2'b10;

  // ticks of clk100
  localparam logic [5:0] STROBE_TICKS = 6'd48;
  localparam logic [5:0] SETTLE_TICKS = 6'd20;
  localparam logic [5:0] LONG_SETTLE_TICKS = 6'd40;
  localparam logic [5:0] RX_LATENCY_TICKS = 6'd6;
  localparam logic [5:0] CHECK_TICKS = 6'd12;
  localparam logic [5:0] MARKER_TICKS = 6'd32;
  localparam logic [5:0] GAP_TICKS = 6'd10;
  localparam logic [4:0] CODE_SLOTS = 5'd22;
  localparam logic [4:0] FIRST_LOW_SLOT = 5'd16;
  localparam logic [4:0] FIRST_HIGH_SLOT = 5'd19;

  typedef enum logic [2:0] {
    ZQ = 3'd0, STROBE = 3'd1, VREF = 3'd2, MARKER_WORDS = 3'd3, GAP = 3'd4, DONE = 3'd5
  } state_t;

  state_t state;
  logic direction, receiving;
  logic [5:0] tick, last_tick, collect_tick;
  logic [4:0] step;

  assign receiving = direction ^ role;
  assign state_code = state;

  // received word at the current boundary; shift[3] picks the byte that ends a word
  logic [4:0] cut;
  assign cut = 5'd8 - {2'b00, shift[2:0]};
  assign rx_data = rx_snapshot[cut +: 16];

  // PRBS7 generator and checker
  logic [15:0] prbs_word, check_errors;
  logic [6:0] check_history, next_history;
  logic sending_prbs;

  assign sending_prbs = !receiving && (state == STROBE || state == VREF);

  tayra_prbs_gen prbs_generator (.clk(clk), .rst_n(rst_n), .advance(sending_prbs), .word(prbs_word));
  tayra_prbs_check prbs_checker (.history(check_history), .word(rx_data), .errors(check_errors),
                                 .next_history(next_history));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) check_history <= 7'h0;
    else if (rx_new) check_history <= next_history;

  // A die that ends a burst holds odt for four cycles before its next, so the receiving gearbox
  // sees the gap and counts the next burst's bytes from its first.
  logic [1:0] quiet;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) quiet <= 2'd0;
    else if (tx_mode == MODE_DRIVE) quiet <= 2'd0;
    else if (quiet != 2'd3) quiet <= quiet + 2'd1;

  // transmit word and mode
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_data <= 16'hffff;
      tx_mode <= MODE_OFF;
    end else begin
      tx_data <= 16'hffff;
      tx_mode <= MODE_ODT;
      case (state)
        ZQ: tx_mode <= MODE_OFF;
        STROBE, VREF: if (!receiving) begin
          tx_data <= prbs_word;
          tx_mode <= MODE_DRIVE;
        end
        MARKER_WORDS: if (!receiving) begin
          tx_data <= MARKER;
          tx_mode <= MODE_DRIVE;
        end
        DONE: if (send && (tx_mode == MODE_DRIVE || quiet == 2'd3)) begin
          tx_data <= tx_word;
          tx_mode <= MODE_DRIVE;
        end
        default: ;
      endcase
    end

  // Vref slot of each code
  logic [5:0] slot_code;
  logic slot_valid, slot_valid_held;
  logic [3:0] best_start, run_start;
  logic [4:0] best_length, run_length;
  logic [5:0] coarse_low, coarse_high;
  logic window_found, extend_low, extend_high;
  logic [6:0] low_candidate, high_candidate;

  assign window_found = best_length != 5'd0;
  assign coarse_low = {best_start, 2'b00};
  assign coarse_high = {best_start + best_length[3:0] - 4'd1, 2'b00};
  assign low_candidate = {1'b0, coarse_low} - {2'b00, step - FIRST_LOW_SLOT} - 7'd1;
  assign high_candidate = {1'b0, coarse_high} + {2'b00, step - FIRST_HIGH_SLOT} + 7'd1;

  logic [5:0] coarse_code, low_code, high_code;
  logic low_in_range, high_in_range;

  assign coarse_code = {step[3:0], 2'b00};
  assign low_code = low_candidate[5:0];
  assign high_code = high_candidate[5:0];
  assign low_in_range = !low_candidate[6];
  assign high_in_range = !high_candidate[6];

  always_comb begin
    slot_code = vref_code;
    slot_valid = 1'b0;
    if (step < FIRST_LOW_SLOT) begin
      slot_code = coarse_code;
      slot_valid = 1'b1;
    end else if (step < FIRST_HIGH_SLOT) begin
      slot_code = low_code;
      slot_valid = window_found && extend_low && low_in_range;
    end else begin
      slot_code = high_code;
      slot_valid = window_found && extend_high && high_in_range;
    end
    if (!slot_valid) slot_code = vref_code;
  end

  // a long settle for the jump back from the coarse pass to the lower window edge; the first word
  // checked also waits out the receive path, so every bit in it was sliced after the settling time
  assign collect_tick = (step == FIRST_LOW_SLOT ? LONG_SETTLE_TICKS : SETTLE_TICKS) + RX_LATENCY_TICKS;
  assign last_tick = collect_tick + CHECK_TICKS - 6'd1;

  // check of one code: a lock word, then 128 bits
  logic [3:0] words;
  logic lock_clean, check_error;
  logic [7:0] ones;
  logic code_passes;
  logic [4:0] word_ones;

  always_comb begin
    word_ones = 5'd0;
    for (int i = 0; i < 16; i++)
      if (i < 15 || words != 4'd8) word_ones = word_ones + {4'd0, rx_data[i]};
  end

  assign code_passes = slot_valid_held && lock_clean && words == 4'd9 && !check_error && ones == 8'd64;

  // the last upper slot may widen the window in the same tick as the centre is taken
  logic [6:0] edge_sum;
  logic [5:0] centre;
  assign edge_sum = {1'b0, window_low} + {1'b0, slot_valid_held && code_passes ? vref_code : window_high};
  assign centre = 6'(edge_sum >> 1);

  // strobe threshold, one bit a step from the top
  logic [5:0] strobe_bit;
  assign strobe_bit = 6'b100000 >> step[2:0];

  // rx_duty clock, clk100 divided by eight while the receiving die searches. A step is six periods,
  // and the rise that decides comes 400 ns after the code reaches the pins, which covers the ladder's
  // largest step at ss and both filter sections. Its decision passes the synchroniser before the last tick.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) duty_clk <= 1'b0;
    else duty_clk <= state == STROBE && receiving && tick[2:0] >= 3'd1 && tick[2:0] <= 3'd4;

  // marker search
  logic marker_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= ZQ;
      direction <= 1'b0;
      tick <= 6'd0;
      step <= 5'd0;
      zq_start <= 1'b1;
      vref_code <= MID_CODE;
      dqs_vref_code <= MID_CODE;
      window_low <= 6'd0;
      window_high <= 6'd0;
      shift <= 4'd0;
      aligned <= 1'b0;
      marker_seen <= 1'b0;
      train_done <= 1'b0;
      train_fail <= 1'b0;
      vref_empty <= 1'b0;
      train_cycles <= 16'd0;
      best_start <= 4'd0;
      best_length <= 5'd0;
      run_start <= 4'd0;
      run_length <= 5'd0;
      extend_low <= 1'b0;
      extend_high <= 1'b0;
      slot_valid_held <= 1'b0;
      words <= 4'd0;
      lock_clean <= 1'b0;
      check_error <= 1'b0;
      ones <= 8'd0;
    end else begin
      zq_start <= 1'b0;
      if (!train_done) train_cycles <= train_cycles + 16'd1;
      tick <= tick + 6'd1;

      case (state)
        ZQ: begin
          tick <= 6'd0;
          if (zq_done && !zq_start) begin
            state <= STROBE;
            step <= 5'd0;
            if (receiving) vref_code <= 6'd0;
          end
        end

        // binary search of dqs_vref_code on duty_hi; mid code first
        STROBE: if (receiving) begin
          if (tick == 6'd0) dqs_vref_code <= dqs_vref_code | strobe_bit;
          if (tick == STROBE_TICKS - 6'd1) begin
            if (!duty_hi) dqs_vref_code <= dqs_vref_code & ~strobe_bit;
          end
        end

        VREF: if (receiving) begin
          if (tick == 6'd0) begin
            vref_code <= slot_code;
            slot_valid_held <= slot_valid;
            words <= 4'd0;
            lock_clean <= 1'b0;
            check_error <= 1'b0;
            ones <= 8'd0;
            if (step == FIRST_LOW_SLOT) begin
              window_low <= window_found ? coarse_low : 6'd0;
              window_high <= window_found ? coarse_high : 6'd0;
            end
          end else if (rx_new && tick >= collect_tick && tick < last_tick && words != 4'd9) begin
            words <= words + 4'd1;
            if (words == 4'd0) lock_clean <= check_errors == 16'h0;
            else begin
              if (check_errors != 16'h0) check_error <= 1'b1;
              ones <= ones + {3'd0, word_ones};
            end
          end

          if (tick == last_tick) begin
            if (step < FIRST_LOW_SLOT) begin
              if (code_passes) begin
                if (run_length == 5'd0) run_start <= step[3:0];
                run_length <= run_length + 5'd1;
                if (run_length + 5'd1 > best_length) begin
                  best_start <= run_length == 5'd0 ? step[3:0] : run_start;
                  best_length <= run_length + 5'd1;
                end
              end else run_length <= 5'd0;
            end else if (step < FIRST_HIGH_SLOT) begin
              if (slot_valid_held && code_passes) window_low <= vref_code;
              else extend_low <= 1'b0;
            end else begin
              if (slot_valid_held && code_passes) window_high <= vref_code;
              else extend_high <= 1'b0;
            end
          end
        end

        MARKER_WORDS, GAP: if (receiving && rx_new && !aligned) begin
          if (rx_data == MARKER) begin
            if (marker_seen) aligned <= 1'b1;
            marker_seen <= 1'b1;
          end else begin
            marker_seen <= 1'b0;
            shift <= shift + 4'd1;
          end
        end

        default: tick <= 6'd0;
      endcase

      // state changes
      case (state)
        STROBE: if (tick == STROBE_TICKS - 6'd1) begin
          tick <= 6'd0;
          if (step == 5'd5) begin
            state <= VREF;
            step <= 5'd0;
            best_start <= 4'd0;
            best_length <= 5'd0;
            run_start <= 4'd0;
            run_length <= 5'd0;
            extend_low <= 1'b1;
            extend_high <= 1'b1;
          end else step <= step + 5'd1;
        end

        VREF: if (tick == last_tick) begin
          tick <= 6'd0;
          if (step == CODE_SLOTS - 5'd1) begin
            state <= MARKER_WORDS;
            step <= 5'd0;
            if (receiving) begin
              aligned <= 1'b0;
              marker_seen <= 1'b0;
            end
          end else step <= step + 5'd1;
        end

        MARKER_WORDS: if (tick == MARKER_TICKS - 6'd1) begin
          tick <= 6'd0;
          state <= GAP;
        end

        GAP: if (tick == GAP_TICKS - 6'd1) begin
          tick <= 6'd0;
          if (receiving && !aligned && !(rx_new && rx_data == MARKER && marker_seen)) train_fail <= 1'b1;
          if (direction) begin
            state <= DONE;
            train_done <= 1'b1;
          end else begin
            direction <= 1'b1;
            state <= STROBE;
            step <= 5'd0;
            if (!receiving) vref_code <= 6'd0;
          end
        end

        default: ;
      endcase

      // centre of the window, or the mid code when it is empty
      if (state == VREF && receiving && tick == last_tick && step == CODE_SLOTS - 5'd1) begin
        if (!window_found) begin
          vref_empty <= 1'b1;
          vref_code <= MID_CODE;
        end else vref_code <= centre;
      end
    end

endmodule
