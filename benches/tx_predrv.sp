tx_predrv pre-driver into tx_drv, data and every mode change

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
vpre vpre 0 {vdd}
vddq vddq 0 {vdd}

vc800 c800 0 pulse({vdd} 0 1n 50p 50p 0.575n 1.25n)
vc800b c800b 0 pulse(0 {vdd} 1n 50p 50p 0.575n 1.25n)
rc800 c800 e800 50
rc800b c800b e800b 50
xclk800 e800 clk800 vclk 0 bench_inv4
xclk800b e800b clk800b vclk 0 bench_inv4

* din moves 100 ps after each clk800 edge at the source, near the serialiser clock-to-out
* mode pins move 325 ps before a rising edge of clk800, so an unretimed path would show early
vsdin sdin 0 pwl(0 {vdd} 1.725n {vdd} 1.775n 0 2.350n 0 2.400n {vdd} 5.475n {vdd} 5.525n 0
+ 6.725n 0 6.775n {vdd} 9.225n {vdd} 9.275n 0 9.850n 0 9.900n {vdd} 10.475n {vdd} 10.525n 0
+ 11.100n 0 11.150n {vdd} 12.975n {vdd} 13.025n 0 15.475n 0 15.525n {vdd} 16.725n {vdd} 16.775n 0
+ 17.350n 0 17.400n {vdd} 19.225n {vdd} 19.275n 0 19.850n 0 19.900n {vdd} 20.475n {vdd} 20.525n 0
+ 21.725n 0 21.775n {vdd} 22.975n {vdd} 23.025n 0 24.850n 0 24.900n {vdd} 25.475n {vdd} 25.525n 0
+ 26.100n 0 26.150n {vdd} 26.725n {vdd} 26.775n 0 27.350n 0 27.400n {vdd} 28.600n {vdd} 28.650n 0
+ 31.725n 0 31.775n {vdd} 32.350n {vdd} 32.400n 0 32.975n 0 33.025n {vdd} 35.475n {vdd} 35.525n 0
+ 37.350n 0 37.400n {vdd} 39.225n {vdd} 39.275n 0 39.850n 0 39.900n {vdd} 41.100n {vdd} 41.150n 0
+ 41.725n 0 41.775n {vdd} 42.975n {vdd} 43.025n 0 44.225n 0 44.275n {vdd} 44.850n {vdd} 44.900n 0
+ 46.100n 0 46.150n {vdd} 46.725n {vdd} 46.775n 0 47.350n 0 47.400n {vdd} 47.975n {vdd} 48.025n 0)
vsmode0 smode0 0 pwl(0 {vdd} 5.675n {vdd} 5.725n 0 25.675n 0 25.725n {vdd} 30.675n {vdd} 30.725n 0
+ 39.425n 0 39.475n {vdd})
vsmode1 smode1 0 pwl(0 {vdd} 25.675n {vdd} 25.725n 0 30.675n 0 30.725n {vdd} 35.675n {vdd} 35.725n 0
+ 43.175n 0 43.225n {vdd})
* rst_n pulses low from 0.2 to 0.7 ns, while clk800 is still stopped low
vsrst srst 0 pwl(0 0 0.175n 0 0.225n {vdd} 0.675n {vdd} 0.725n 0)
rdin sdin adin 50
rmode0 smode0 amode0 50
rmode1 smode1 amode1 50
rrst srst arst 50
xdin adin din vbench 0 bench_inv4
xmode0 amode0 mode0 vbench 0 bench_inv4
xmode1 amode1 mode1 vbench 0 bench_inv4
xrst arst rst_n vbench 0 bench_inv4

xdut din mode0 mode1 rst_n clk800 clk800b vpre 0 pu_on_b pd_on tx_predrv

* both slaves start in the pair the decode never sends, drive with odt, as they can at power-up;
* it must read as odt until the reset pulse, then off until the first clock edge
.ic v(xdut.ft1)=0 v(xdut.gt1)={vdd}

* driver with every leg on at a middle code, pad into 50 ohm to vddq and a 200 fF pad estimate
cpu_on_b pu_on_b 0 9f
cpd_on pd_on 0 9f
xdrv pad pu_on_b pd_on 0 0 0 0 0 vddq 0 0 0 0 0 vddq vddq vddq vddq vddq vddq vddq vddq vddq 0 tx_drv
cpad pad 0 200f
rterm pad vddq 50

.control
tran 5p 50n
let supply = -i(vpre)
set wr_singlescale
set wr_vecnames
wrdata predrv.dat v(vpre) supply v(clk800) v(din) v(mode0) v(mode1) v(rst_n) v(pu_on_b) v(pd_on) v(pad)
.endc
.end
