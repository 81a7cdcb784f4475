tayra-stack tx_drv pad edges and energy, tx_predrv into 34 ohm and the 200 fF pad

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
.ends

* supplies
vq vddq 0 {vdd}
vpre vpre 0 {vdd}
vbench vbench 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* clocks, and the mode held at drive
vc800 c800 0 pulse({vdd} 0 1n 50p 50p 0.575n 1.25n)
vc800b c800b 0 pulse(0 {vdd} 1n 50p 50p 0.575n 1.25n)
rc800 c800 e800 50
rc800b c800b e800b 50
xclk800 e800 clk800 vbench 0 bench_inv
xclk800b e800b clk800b vbench 0 bench_inv
vsmode0 smode0 0 0
vsmode1 smode1 0 {vdd}
rmode0 smode0 amode0 50
rmode1 smode1 amode1 50
xmode0 amode0 mode0 vbench 0 bench_inv
xmode1 amode1 mode1 vbench 0 bench_inv

* data 1111 0000 1011 0100 from 3 ns, inverted by the bench inverter
vsdin sdin 0 pwl(0 0 5.475n 0 5.525n {vdd} 7.975n {vdd} 8.025n 0 8.6n 0 8.65n {vdd}
+ 9.225n {vdd} 9.275n 0 10.475n 0 10.525n {vdd} 11.1n {vdd} 11.15n 0 11.725n 0 11.775n {vdd}
+ 13.05n {vdd} 13.1n 0)
rdin sdin adin 50
xdin adin din vbench 0 bench_inv

* pre-driver, with current sense on its outputs
xpre din mode0 mode1 vpre clk800 clk800b vpre 0 pre_pu_on_b pre_pd_on tx_predrv
vsu pre_pu_on_b pu_on_b 0
vsd pre_pd_on pd_on 0

* driver at the calibrated codes, pad with esd, 200 fF and the far termination
vu0 u0 0 0
vu1 u1 0 0
vu2 u2 0 0
vu3 u3 0 0
vu4 u4 0 0
vu5 u5 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
xdrv pad pu_on_b pd_on u0 u1 u2 u3 u4 u5 d0 d1 d2 d3 d4 d5
+ hi hi hi hi hi hi hi vddq 0 tx_drv
xesd pad vddq 0 io_esd
cpad pad 0 200f
rterm pad vddq 34

* calibration legs at 0.5 vddq, on their own supply to keep them out of the energy
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 0
vn5 n5 0 0
vqcal qcal 0 {vdd}
xcalpu calu lo p0 p1 p2 p3 p4 p5 hi qcal 0 tx_leg_pu
xcalpd cald hi n0 n1 n2 n3 n4 n5 hi qcal 0 tx_leg_pd
vcalu calu 0 {0.5*vdd}
vcald cald 0 {0.5*vdd}

* sparse is slow on the driver
.option klu

.control
let supply = 0
let weight = 32
let pu_low = 0
let pd_low = 0
let trial = 0
let level = 0
let ohm = 0

op
let supply = v(vddq)
destroy all

* successive approximation on the monotonic legs, the same picks as the table
while weight >= 1
  let trial = pu_low + weight
  let level = supply * (floor(trial / 1) - 2 * floor(trial / 2))
  alter vp0 dc = $&level
  let level = supply * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vp1 dc = $&level
  let level = supply * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vp2 dc = $&level
  let level = supply * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vp3 dc = $&level
  let level = supply * (floor(trial / 16) - 2 * floor(trial / 32))
  alter vp4 dc = $&level
  let level = supply * (floor(trial / 32) - 2 * floor(trial / 64))
  alter vp5 dc = $&level
  let trial = pd_low + weight
  let level = supply * (floor(trial / 1) - 2 * floor(trial / 2))
  alter vn0 dc = $&level
  let level = supply * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vn1 dc = $&level
  let level = supply * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vn2 dc = $&level
  let level = supply * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vn3 dc = $&level
  let level = supply * (floor(trial / 16) - 2 * floor(trial / 32))
  alter vn4 dc = $&level
  let level = supply * (floor(trial / 32) - 2 * floor(trial / 64))
  alter vn5 dc = $&level
  op
  let ohm = 0.5 * supply / i(vcalu)
  if ohm > 240
    let pu_low = pu_low + weight
  end
  let ohm = -0.5 * supply / i(vcald)
  if ohm >= 240
    let pd_low = pd_low + weight
  end
  destroy all
  let weight = weight / 2
end

* pull-up one code above the last weak one, pull-down at the last code at or above 240 ohm
let trial = pu_low + 1
let level = supply * (floor(trial / 1) - 2 * floor(trial / 2))
alter vu0 dc = $&level
let level = supply * (floor(trial / 2) - 2 * floor(trial / 4))
alter vu1 dc = $&level
let level = supply * (floor(trial / 4) - 2 * floor(trial / 8))
alter vu2 dc = $&level
let level = supply * (floor(trial / 8) - 2 * floor(trial / 16))
alter vu3 dc = $&level
let level = supply * (floor(trial / 16) - 2 * floor(trial / 32))
alter vu4 dc = $&level
let level = supply * (floor(trial / 32) - 2 * floor(trial / 64))
alter vu5 dc = $&level
let trial = pd_low
let level = supply * (floor(trial / 1) - 2 * floor(trial / 2))
alter vd0 dc = $&level
let level = supply * (floor(trial / 2) - 2 * floor(trial / 4))
alter vd1 dc = $&level
let level = supply * (floor(trial / 4) - 2 * floor(trial / 8))
alter vd2 dc = $&level
let level = supply * (floor(trial / 8) - 2 * floor(trial / 16))
alter vd3 dc = $&level
let level = supply * (floor(trial / 16) - 2 * floor(trial / 32))
alter vd4 dc = $&level
let level = supply * (floor(trial / 32) - 2 * floor(trial / 64))
alter vd5 dc = $&level
let edge_pu_code = pu_low + 1
let edge_pd_code = pd_low
echo "edge_pu_code = $&edge_pu_code"
echo "edge_pd_code = $&edge_pd_code"

tran 5p 13.2n

* levels at the end of the 1111 and 0000 runs
meas tran pad_high_v avg v(pad) from=5.0n to=5.45n
meas tran pad_low_v avg v(pad) from=7.5n to=7.95n
let swing = pad_high_v - pad_low_v
let v20 = pad_low_v + 0.2 * swing
let v80 = pad_low_v + 0.8 * swing
meas tran fall_s trig v(pad) val=$&v80 fall=1 td=5.3n targ v(pad) val=$&v20 fall=1 td=5.3n
meas tran rise_s trig v(pad) val=$&v20 rise=1 td=7.8n targ v(pad) val=$&v80 rise=1 td=7.8n
let pad_fall_ps = fall_s * 1e12
let pad_rise_ps = rise_s * 1e12

* energy of driver and termination over the 16 bits, and gate charge at the inputs
let draw = -v(vddq) * i(vq)
meas tran energy_j integ draw from=3n to=13n
let energy_pj_per_bit = energy_j / 16 * 1e12
let charge_pu = abs(i(vsu))
let charge_pd = abs(i(vsd))
meas tran charge_pu_c integ charge_pu from=3n to=13n
meas tran charge_pd_c integ charge_pd from=3n to=13n
let cin_pu_on_b_ff = charge_pu_c / (7 * supply) * 1e15
let cin_pd_on_ff = charge_pd_c / (7 * supply) * 1e15

echo "pad_fall_ps = $&pad_fall_ps"
echo "pad_rise_ps = $&pad_rise_ps"
echo "energy_pj_per_bit = $&energy_pj_per_bit"
echo "cin_pu_on_b_ff = $&cin_pu_on_b_ff"
echo "cin_pd_on_ff = $&cin_pd_on_ff"
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(pad) v(pu_on_b) v(pd_on)
.endc

.end
