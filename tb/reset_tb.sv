`timescale 1ns / 1ps

module reset_tb;

  logic clk100 = 1'b0, clk200 = 1'b0, rst_n = 1'b0, role = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0] paddr = 6'h0;
  logic [31:0] pwdata = 32'h0;
  logic [15:0] tx_word = 16'h0;
  logic [7:0] des_data = 8'h0;
  logic des_clk = 1'b0, zq_cmp = 1'b0, duty_hi = 1'b0;

  logic [31:0] prdata;
  logic pready, pslverr;
  logic [15:0] rx_word;
  logic rx_valid;
  logic [7:0] ser_data;
  logic [1:0] mode;
  logic [6:0] leg_en;
  logic [5:0] pu_code, pd_code, vref_code, dqs_vref_code;
  logic zq_sel_pd, zq_clk, duty_clk;
  logic train_done, train_fail, zq_pu_timeout, zq_pd_timeout, vref_empty;

  tayra_logic dut (.*);

  always #2.5 clk200 = ~clk200;
  always #5 clk100 = ~clk100;

  // one flag a port, set when any of its bits reads X or Z at any sample
  localparam int PORTS = 20;
  logic [PORTS-1:0] unknown = '0;
  string names [PORTS] = '{"prdata", "pready", "pslverr", "rx_word", "rx_valid", "ser_data", "mode",
                           "leg_en", "pu_code", "pd_code", "vref_code", "dqs_vref_code", "zq_sel_pd",
                           "zq_clk", "duty_clk", "train_done", "train_fail", "zq_pu_timeout",
                           "zq_pd_timeout", "vref_empty"};

  task automatic sample();
    logic [PORTS-1:0] now;
    now = {(^vref_empty) === 1'bx, (^zq_pd_timeout) === 1'bx, (^zq_pu_timeout) === 1'bx,
           (^train_fail) === 1'bx, (^train_done) === 1'bx, (^duty_clk) === 1'bx,
           (^zq_clk) === 1'bx, (^zq_sel_pd) === 1'bx, (^dqs_vref_code) === 1'bx,
           (^vref_code) === 1'bx, (^pd_code) === 1'bx, (^pu_code) === 1'bx, (^leg_en) === 1'bx,
           (^mode) === 1'bx, (^ser_data) === 1'bx, (^rx_valid) === 1'bx, (^rx_word) === 1'bx,
           (^pslverr) === 1'bx, (^pready) === 1'bx, (^prdata) === 1'bx};
    unknown = unknown | now;
  endtask

  int count;

  initial begin
    // in reset, then 20 clk100 cycles after release, then during an APB read
    #53 sample();
    rst_n = 1'b1;
    #200 sample();
    @(negedge clk100);
    psel = 1'b1;
    paddr = 6'h04;
    @(negedge clk100);
    penable = 1'b1;
    #1 sample();
    @(negedge clk100);
    psel = 1'b0;
    penable = 1'b0;

    count = 0;
    for (int i = 0; i < PORTS; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown output %s", names[i]);
      end
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
