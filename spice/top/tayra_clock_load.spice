.subckt tayra_clock_load clk_e clk_o vdd vss

* clock pins of the other seven slices' slicers
xload_e1 clk_e vdd vss rx_clkload
xload_e2 clk_e vdd vss rx_clkload
xload_e3 clk_e vdd vss rx_clkload
xload_e4 clk_e vdd vss rx_clkload
xload_e5 clk_e vdd vss rx_clkload
xload_e6 clk_e vdd vss rx_clkload
xload_e7 clk_e vdd vss rx_clkload
xload_o1 clk_o vdd vss rx_clkload
xload_o2 clk_o vdd vss rx_clkload
xload_o3 clk_o vdd vss rx_clkload
xload_o4 clk_o vdd vss rx_clkload
xload_o5 clk_o vdd vss rx_clkload
xload_o6 clk_o vdd vss rx_clkload
xload_o7 clk_o vdd vss rx_clkload

* clock wire across eight slices, 400 um of metal 2 each phase
cwire_e clk_e vss 150f
cwire_o clk_o vss 150f
.ends
