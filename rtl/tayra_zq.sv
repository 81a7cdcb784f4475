module tayra_zq (
  input  logic clk, rst_n, start,
  input  logic cmp,
  output logic [5:0] pu_code, pd_code,
  output logic sel_pd, zq_clk,
  output logic pu_timeout, pd_timeout, done
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [3:0] LAST_TICK = 4'd9;

  logic running, settled, last_decision;
  logic [3:0] tick;
  logic [5:0] count, previous_code;
  logic [1:0] sign_changes;
  logic [5:0] code, stepped_code, end_code, next_code;
  logic sign_change, settle_now;

  // One comparison is ten ticks. zq_clk is high for two ticks and low for eight, because zq_cal's
  // precharge kick needs about 50 ns at ss to settle. The decision passes the two-flop synchroniser
  // before tick 9 reads it, and the next code reaches the pins 20 ns after zq_clk falls.
  assign code = sel_pd ? pd_code : pu_code;
  assign sign_change = count != 6'd0 && cmp != last_decision;
  assign settle_now = !settled && sign_change && sign_changes == 2'd1;

  always_comb begin
    if (cmp) stepped_code = code == 6'd63 ? code : code + 6'd1;
    else stepped_code = code == 6'd0 ? code : code - 6'd1;
  end

  // the pull-up keeps the stronger code of its dither and the pull-down the weaker, so their steps do not add
  always_comb begin
    if (sel_pd) end_code = code < previous_code ? code : previous_code;
    else end_code = code > previous_code ? code : previous_code;
  end

  always_comb begin
    next_code = code;
    if (settle_now) next_code = end_code;
    else if (!settled) next_code = stepped_code;
    if (count == 6'd63 && !settled && !settle_now) next_code = MID_CODE;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      sel_pd <= 1'b0;
      zq_clk <= 1'b0;
      tick <= 4'd0;
      count <= 6'd0;
      pu_code <= MID_CODE;
      pd_code <= MID_CODE;
      previous_code <= MID_CODE;
      last_decision <= 1'b0;
      sign_changes <= 2'd0;
      settled <= 1'b0;
      pu_timeout <= 1'b0;
      pd_timeout <= 1'b0;
      done <= 1'b0;
    end else if (start) running <= 1'b1;
    else if (!running) zq_clk <= 1'b0;
    else begin
      zq_clk <= tick == 4'd6 || tick == 4'd7;
      tick <= tick == LAST_TICK ? 4'd0 : tick + 4'd1;

      if (tick == LAST_TICK) begin
        count <= count + 6'd1;
        last_decision <= cmp;
        previous_code <= code;
        if (!settled && sign_change) sign_changes <= sign_changes + 2'd1;
        if (settle_now) settled <= 1'b1;
        if (sel_pd) pd_code <= next_code;
        else pu_code <= next_code;

        // phase end after exactly 64 comparisons
        if (count == 6'd63) begin
          sign_changes <= 2'd0;
          settled <= 1'b0;
          previous_code <= MID_CODE;
          if (!settled && !settle_now) begin
            if (sel_pd) pd_timeout <= 1'b1;
            else pu_timeout <= 1'b1;
          end
          if (sel_pd) begin
            running <= 1'b0;
            done <= 1'b1;
          end else sel_pd <= 1'b1;
        end
      end
    end

endmodule
