module tayra_logic (
  input  logic clk100, clk200, rst_n, role,
  input  logic psel, penable, pwrite,
  input  logic [5:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic pready, pslverr,
  input  logic [15:0] tx_word,
  output logic [15:0] rx_word,
  output logic rx_valid,
  output logic [7:0] ser_data,
  input  logic [7:0] des_data,
  input  logic des_clk,
  output logic [1:0] mode,
  output logic [6:0] leg_en,
  output logic [5:0] pu_code, pd_code, vref_code, dqs_vref_code,
  output logic zq_sel_pd, zq_clk,
  input  logic zq_cmp,
  input  logic duty_hi,
  output logic duty_clk,
  output logic train_done, train_fail, zq_pu_timeout, zq_pd_timeout, vref_empty
);

  logic rst100_n, rst200_n, des_rst_n, train_rst_n, restart;

  tayra_reset_sync reset100 (.clk(clk100), .rst_n(rst_n), .rst_sync_n(rst100_n));
  tayra_reset_sync reset200 (.clk(clk200), .rst_n(rst_n), .rst_sync_n(rst200_n));
  tayra_reset_sync reset_des (.clk(des_clk), .rst_n(rst_n), .rst_sync_n(des_rst_n));

  // A restart resets training and ZQ calibration through their own synchroniser, so they share
  // one reset state. restart comes from a flip-flop and cannot glitch.
  tayra_reset_sync reset_train (.clk(clk100), .rst_n(rst_n && !restart), .rst_sync_n(train_rst_n));

  // comparator inputs
  logic zq_cmp_sync, duty_hi_sync;

  tayra_sync zq_cmp_sync_flops (.clk(clk100), .rst_n(rst100_n), .d(zq_cmp), .q(zq_cmp_sync));
  tayra_sync duty_sync_flops (.clk(clk100), .rst_n(rst100_n), .d(duty_hi), .q(duty_hi_sync));

  // registers
  logic send;
  logic [31:0] status, codes, window, train_time;
  logic [6:0] pu_override, pd_override, vref_override, dqs_override;
  logic [5:0] zq_pu_code, zq_pd_code, trained_vref_code, trained_dqs_vref_code;
  logic [5:0] window_low, window_high;
  logic [3:0] shift;
  logic aligned;
  logic [2:0] state_code;
  logic [15:0] train_cycles;

  tayra_regs regs (
    .clk(clk100), .rst_n(rst100_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .status, .codes, .window, .train_time,
    .restart, .send, .leg_en, .pu_override, .pd_override, .vref_override, .dqs_override
  );

  assign status = {20'h0, 1'b0, state_code, 1'b0, role, aligned, vref_empty,
                   zq_pd_timeout, zq_pu_timeout, train_fail, train_done};
  assign codes = {2'b00, dqs_vref_code, 2'b00, vref_code, 2'b00, pd_code, 2'b00, pu_code};
  assign window = {12'h0, shift, 2'b00, window_high, 2'b00, window_low};
  assign train_time = {16'h0, train_cycles};

  // ZQ calibration
  logic zq_start, zq_done, zq_phase_pd;

  tayra_zq zq (
    .clk(clk100), .rst_n(train_rst_n), .start(zq_start), .cmp(zq_cmp_sync),
    .pu_code(zq_pu_code), .pd_code(zq_pd_code), .sel_pd(zq_phase_pd), .zq_clk,
    .pu_timeout(zq_pu_timeout), .pd_timeout(zq_pd_timeout), .done(zq_done)
  );

  // codes to the analog blocks, each with its own override
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      zq_sel_pd <= 1'b0;
      pu_code <= 6'd32;
      pd_code <= 6'd32;
      vref_code <= 6'd32;
      dqs_vref_code <= 6'd32;
    end else begin
      zq_sel_pd <= zq_phase_pd;
      pu_code <= pu_override[6] ? pu_override[5:0] : zq_pu_code;
      pd_code <= pd_override[6] ? pd_override[5:0] : zq_pd_code;
      vref_code <= vref_override[6] ? vref_override[5:0] : trained_vref_code;
      dqs_vref_code <= dqs_override[6] ? dqs_override[5:0] : trained_dqs_vref_code;
    end

  // receive path
  logic [7:0] byte_data;
  logic byte_valid, rx_new;
  logic [23:0] rx_snapshot;
  logic [15:0] rx_data;

  tayra_rx_fifo fifo (
    .des_clk, .des_rst_n, .des_data, .clk200, .rst200_n, .byte_data, .byte_valid
  );

  tayra_gearbox_rx gearbox_rx (
    .clk100, .clk200, .rst100_n, .rst200_n, .byte_data, .byte_valid, .shift,
    .snapshot(rx_snapshot), .snapshot_new(rx_new)
  );

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      rx_word <= 16'h0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= rx_new && aligned && train_done;
      if (rx_new) rx_word <= rx_data;
    end

  // training
  logic [15:0] tx_data;
  logic [1:0] tx_mode;

  tayra_train train (
    .clk(clk100), .rst_n(train_rst_n), .role,
    .zq_done, .zq_start, .duty_hi(duty_hi_sync), .duty_clk,
    .rx_snapshot, .rx_new, .rx_data,
    .send, .tx_word, .tx_data, .tx_mode,
    .vref_code(trained_vref_code), .dqs_vref_code(trained_dqs_vref_code),
    .window_low, .window_high, .shift, .aligned,
    .train_done, .train_fail, .vref_empty,
    .state_code, .train_cycles
  );

  // transmit path
  tayra_gearbox_tx gearbox_tx (
    .clk100, .clk200, .rst100_n, .rst200_n,
    .word(tx_data), .word_mode(tx_mode), .ser_data, .mode
  );

endmodule
