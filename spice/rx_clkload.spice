.subckt rx_clkload clk vdd vss

* gates that one slicer hangs on its clock
xtail vss clk vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4

.ends rx_clkload
