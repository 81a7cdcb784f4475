.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b vdd vss dout

* 200 MHz stage, captures the word on the rising edge of clk200
xfirst0 d0 d4 clk200 clk200b vdd vss p0 tx_latch_mux
xfirst1 d2 d6 clk200 clk200b vdd vss p2 tx_latch_mux
xfirst2 d1 d5 clk200 clk200b vdd vss p1 tx_latch_mux
xfirst3 d3 d7 clk200 clk200b vdd vss p3 tx_latch_mux

* the 400 and 800 MHz stages run on the complement and capture on the falling edge, in the
* middle of the bits of the stage before, because with the rising edges aligned the true clock
* would sample exactly where the slower stage switches
xsecond0 p0 p2 clk400b clk400 vdd vss q0 tx_latch_mux
xsecond1 p1 p3 clk400b clk400 vdd vss q1 tx_latch_mux

xlast q0 q1 clk800b clk800 vdd vss dout tx_latch_mux

* wire estimates, clocks spread over the tree
cclk200 clk200 vss 8f
cclk200b clk200b vss 8f
cclk400 clk400 vss 4f
cclk400b clk400b vss 4f
cclk800 clk800 vss 2f
cclk800b clk800b vss 2f
cp0 p0 vss 2f
cp1 p1 vss 2f
cp2 p2 vss 2f
cp3 p3 vss 2f
cq0 q0 vss 3f
cq1 q1 vss 3f
.ends
