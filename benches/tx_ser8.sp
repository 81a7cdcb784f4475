tx_ser8 serialiser, twelve PRBS7 words at 1.6 Gb/s

* the kit inv_4, device for device
.subckt bench_inv4 a y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn3 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn4 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vclk vclk 0 {vdd}
vbench vbench 0 {vdd}
vser vser 0 {vdd}
vpre vpre 0 {vdd}

* clocks, each source sending the complement into its own inverter
vc200 c200 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
vc200b c200b 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vc400 c400 0 pulse({vdd} 0 1n 50p 50p 1.2n 2.5n)
vc400b c400b 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
vc800 c800 0 pulse({vdd} 0 1n 50p 50p 0.575n 1.25n)
vc800b c800b 0 pulse(0 {vdd} 1n 50p 50p 0.575n 1.25n)
rc200 c200 e200 50
rc200b c200b e200b 50
rc400 c400 e400 50
rc400b c400b e400b 50
rc800 c800 e800 50
rc800b c800b e800b 50
xclk200 e200 clk200 vclk 0 bench_inv4
xclk200b e200b clk200b vclk 0 bench_inv4
xclk400 e400 clk400 vclk 0 bench_inv4
xclk400b e400b clk400b vclk 0 bench_inv4
xclk800 e800 clk800 vclk 0 bench_inv4
xclk800b e800b clk800b vclk 0 bench_inv4

* word k is applied 300 ps after the clk200 edge at the source and captured on the next rising edge
vs0 s0 0 pwl(0 {vdd} 11.30n {vdd} 11.35n 0 16.30n 0
+ 16.35n {vdd} 21.30n {vdd} 21.35n 0 26.30n 0
+ 26.35n {vdd} 41.30n {vdd} 41.35n 0)
rs0 s0 a0 50
xin0 a0 d0 vbench 0 bench_inv4
vs1 s1 0 pwl(0 {vdd} 11.30n {vdd} 11.35n 0 16.30n 0
+ 16.35n {vdd} 21.30n {vdd} 21.35n 0 31.30n 0
+ 31.35n {vdd} 41.30n {vdd} 41.35n 0)
rs1 s1 a1 50
xin1 a1 d1 vbench 0 bench_inv4
vs2 s2 0 pwl(0 {vdd} 6.30n {vdd} 6.35n 0 31.30n 0
+ 31.35n {vdd} 36.30n {vdd} 36.35n 0 41.30n 0
+ 41.35n {vdd})
rs2 s2 a2 50
xin2 a2 d2 vbench 0 bench_inv4
vs3 s3 0 pwl(0 {vdd} 11.30n {vdd} 11.35n 0 16.30n 0
+ 16.35n {vdd} 26.30n {vdd} 26.35n 0 31.30n 0
+ 31.35n {vdd} 41.30n {vdd} 41.35n 0 51.30n 0
+ 51.35n {vdd})
rs3 s3 a3 50
xin3 a3 d3 vbench 0 bench_inv4
vs4 s4 0 pwl(0 {vdd} 1.30n {vdd} 1.35n 0 11.30n 0
+ 11.35n {vdd} 16.30n {vdd} 16.35n 0 36.30n 0
+ 36.35n {vdd} 41.30n {vdd} 41.35n 0 51.30n 0
+ 51.35n {vdd})
rs4 s4 a4 50
xin4 a4 d4 vbench 0 bench_inv4
vs5 s5 0 pwl(0 {vdd} 1.30n {vdd} 1.35n 0 6.30n 0
+ 6.35n {vdd} 16.30n {vdd} 16.35n 0 21.30n 0
+ 21.35n {vdd} 26.30n {vdd} 26.35n 0 41.30n 0
+ 41.35n {vdd} 46.30n {vdd} 46.35n 0)
rs5 s5 a5 50
xin5 a5 d5 vbench 0 bench_inv4
vs6 s6 0 pwl(0 0 1.30n 0 1.35n {vdd} 11.30n {vdd}
+ 11.35n 0 16.30n 0 16.35n {vdd} 21.30n {vdd}
+ 21.35n 0 26.30n 0 26.35n {vdd} 31.30n {vdd}
+ 31.35n 0 36.30n 0 36.35n {vdd} 41.30n {vdd}
+ 41.35n 0)
rs6 s6 a6 50
xin6 a6 d6 vbench 0 bench_inv4
vs7 s7 0 pwl(0 {vdd} 26.30n {vdd} 26.35n 0 31.30n 0
+ 31.35n {vdd})
rs7 s7 a7 50
xin7 a7 d7 vbench 0 bench_inv4

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b vser 0 dout tx_ser8

* real pre-driver in drive mode as the load, each driver input estimated at 150 fF with 9 fF of wire
cdout dout 0 4f
xload dout vpre 0 vpre clk800 clk800b vpre 0 pu_on_b pd_on tx_predrv
cpu_on_b pu_on_b 0 159f
cpd_on pd_on 0 159f

.control
tran 10p 64n
let pser = -v(vser)*i(vser)*1000
let pclk = -v(vclk)*i(vclk)*1000
meas tran ser8_power_mw avg pser from=6n to=56n
meas tran ser8_clock_power_mw avg pclk from=6n to=56n
set wr_singlescale
set wr_vecnames
wrdata ser8.dat v(vser) v(clk200) v(clk800) v(dout) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
