module tayra_regs (
  input  logic clk, rst_n,
  input  logic psel, penable, pwrite,
  input  logic [5:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic pready, pslverr,
  input  logic [31:0] status, codes, window, train_time,
  output logic restart, send,
  output logic [6:0] leg_en,
  output logic [6:0] pu_override, pd_override, vref_override, dqs_override
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] CODES = 4'h2;
  localparam logic [3:0] OVERRIDE = 4'h3;
  localparam logic [3:0] WINDOW = 4'h4;
  localparam logic [3:0] TRAIN_TIME = 4'h5;

  logic [31:0] override;
  logic [3:0] index;
  logic mapped, writable, write;

  assign index = paddr[5:2];
  assign mapped = paddr[1:0] == 2'b00 && index <= TRAIN_TIME;
  assign writable = index == CONTROL || index == OVERRIDE;
  assign write = psel && penable && pwrite && mapped && writable;

  assign pready = 1'b1;
  assign pslverr = psel && penable && (!mapped || (pwrite && !writable));

  always_comb begin
    prdata = 32'h0;
    if (psel && !pwrite)
      case (index)
        CONTROL: prdata = {17'h0, leg_en, 6'h0, send, 1'b0};
        STATUS: prdata = status;
        CODES: prdata = codes;
        OVERRIDE: prdata = override;
        WINDOW: prdata = window;
        TRAIN_TIME: prdata = train_time;
        default: prdata = 32'h0;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart <= 1'b0;
      send <= 1'b0;
      leg_en <= 7'h7f;
      override <= 32'h0;
    end else begin
      restart <= write && index == CONTROL && pwdata[0];
      if (write && index == CONTROL) begin
        send <= pwdata[1];
        leg_en <= pwdata[14:8];
      end
      if (write && index == OVERRIDE) override <= pwdata & 32'hbfbfbfbf;
    end

  assign pu_override = {override[7], override[5:0]};
  assign pd_override = {override[15], override[13:8]};
  assign vref_override = {override[23], override[21:16]};
  assign dqs_override = {override[31], override[29:24]};

endmodule
