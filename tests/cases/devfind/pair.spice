* two units of one side of the first-stage pair, as the extraction writes them
.subckt rx_frontend pad vref vss
X0 xpreamp_mid_n pad xpreamp_tail1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X1 xpreamp_tail1 pad xpreamp_mid_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
.ends rx_frontend
