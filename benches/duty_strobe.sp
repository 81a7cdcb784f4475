far-pad strobe of the DQS channel, die A driving and die B terminating

.include channel/chan_pkg.spice
.include spice/top/tayra_dqs_tx.spice
.include spice/top/tayra_clock_load.spice
.include stdcells.spice
.param start = 0.5n

* driver codes of the corner, found by the legs deck of this run
.include codes.spice
vpu_code0 pu_code0 0 {vdd * (floor(pu_code / 1) - 2 * floor(pu_code / 2))}
vpu_code1 pu_code1 0 {vdd * (floor(pu_code / 2) - 2 * floor(pu_code / 4))}
vpu_code2 pu_code2 0 {vdd * (floor(pu_code / 4) - 2 * floor(pu_code / 8))}
vpu_code3 pu_code3 0 {vdd * (floor(pu_code / 8) - 2 * floor(pu_code / 16))}
vpu_code4 pu_code4 0 {vdd * (floor(pu_code / 16) - 2 * floor(pu_code / 32))}
vpu_code5 pu_code5 0 {vdd * (floor(pu_code / 32) - 2 * floor(pu_code / 64))}
vpd_code0 pd_code0 0 {vdd * (floor(pd_code / 1) - 2 * floor(pd_code / 2))}
vpd_code1 pd_code1 0 {vdd * (floor(pd_code / 2) - 2 * floor(pd_code / 4))}
vpd_code2 pd_code2 0 {vdd * (floor(pd_code / 4) - 2 * floor(pd_code / 8))}
vpd_code3 pd_code3 0 {vdd * (floor(pd_code / 8) - 2 * floor(pd_code / 16))}
vpd_code4 pd_code4 0 {vdd * (floor(pd_code / 16) - 2 * floor(pd_code / 32))}
vpd_code5 pd_code5 0 {vdd * (floor(pd_code / 32) - 2 * floor(pd_code / 64))}

* supplies and bench rails
vbench vbench 0 {vdd}
vterm vterm 0 {vdd}
vsupply_tx_a vdd_tx_a 0 {vdd}
vsupply_q_a vddq_a 0 {vdd}
vsupply_tx_b vdd_tx_b 0 {vdd}
vsupply_q_b vddq_b 0 {vdd}
vsupply_strobe vdd_strobe 0 {vdd}

* quadrature clocks, 50 ohm sources with 50 ps edges through kit inverters
vclk800q_src clk800q_src 0 pulse({vdd} 0 {start} 50p 50p 575p 1.25n)
rclk800q clk800q_src clk800q_in 50
xclk800q clk800q_in 0 0 vbench vbench clk800q sky130_fd_sc_hd__inv_4
vclk800qb_src clk800qb_src 0 pulse(0 {vdd} {start} 50p 50p 575p 1.25n)
rclk800qb clk800qb_src clk800qb_in 50
xclk800qb clk800qb_in 0 0 vbench vbench clk800qb sky130_fd_sc_hd__inv_4

* die A drives (01), die B terminates (10)
vmode_a0 mode_a0 0 {vdd}
vmode_a1 mode_a1 0 0
vmode_b0 mode_b0 0 0
vmode_b1 mode_b1 0 {vdd}
* the logic's reset, released before the run
vrst_n rst_n 0 {vdd}
ven en 0 {vdd}

xdqs_tx_a clk800q clk800qb mode_a0 mode_a1 rst_n pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 en en en en en en en dqs_a vdd_tx_a vddq_a 0 tayra_dqs_tx
cin_dqs_a dqs_a 0 30f

* package copy with quiet terminated neighbours
xchan qn1_a dqs_a qn2_a qn1_b dqs_b qn2_b 0 chan_pkg
rqn1_a qn1_a vterm 34
rqn2_a qn2_a vterm 34
rqn1_b qn1_b vterm 34
rqn2_b qn2_b vterm 34

* line current preset
* The pad is sunk by about the average line current until the clock starts, so the skin branches of the
* channel (L/R near 8 ns) start near their periodic state. Without it both levels drift for some 60 ns.
ipreset dqs_a 0 pwl(0 {0.4*vdd/34} {start} {0.4*vdd/34} {start+50p} 0)

* clk800q is low at the operating point, so the slaves of the mode flip-flops hold whatever the
* solver lands on, which was drive on die B. They start in the modes that the first clock edge
* loads, drive on die A and odt on die B.
.ic v(xdqs_tx_a.xpredrv.ft1)=0 v(xdqs_tx_a.xpredrv.gt1)=0
.ic v(xdqs_tx_b.xpredrv.ft1)={vdd} v(xdqs_tx_b.xpredrv.gt1)={vdd}

xdqs_tx_b clk800q clk800qb mode_b0 mode_b1 rst_n pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 en en en en en en en dqs_b vdd_tx_b vddq_b 0 tayra_dqs_tx

* die B receives, loaded as in the lane
* Its reference is the mid-code tap through the ladder's source resistance, because the ladder's decoder
* would add a quarter to the cost of this long run and only the input gate loads the pad.
vsupply_load vdd_load 0 {vdd}
vreference reference 0 {277/350*vdd}
rreference reference vref 22k
xdecouple_q vref vbench sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecouple_s vref 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
iib vbench ibias 50u
rib vbench ibias 1meg
xstrobe dqs_b vref ibias vdd_strobe 0 clk_e clk_o rx_strobe
xslice_e clk_e vdd_load 0 rx_clkload
xslice_o clk_o vdd_load 0 rx_clkload
xclock_load clk_e clk_o vdd_load 0 tayra_clock_load

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(dqs_b)
* a 50 ps largest step left up to 1.2 mV and 3.3 ps of numerical change between the last two
* periods at ss, a 40 ps step 0.02 mV and 0.1 ps
tran 5p 28n 0 40p

* last period, on a 5 ps grid, and its change from the one before
linearize v(dqs_b)
let period = 1.25e-9
let grid = 5e-12
let points = period / grid
let last = length(time) - 1
let first = last - 3 * points
let wave = v(dqs_b)
let previous = wave[last - 2 * points, last - points]
let recent = wave[last - points, last]
let recent_time = time[last - points, last] - time[last - points]
let far_high_v = vecmax(recent)
let far_low_v = vecmin(recent)
let level_drift_mv = 1e3 * abs(far_high_v - vecmax(previous))
if abs(far_low_v - vecmin(previous)) > abs(far_high_v - vecmax(previous))
  let level_drift_mv = 1e3 * abs(far_low_v - vecmin(previous))
end
let middle = (far_high_v + far_low_v) / 2
let first_start = time[first]
meas tran rise_one when v(dqs_b) = $&middle rise=1 td=$&first_start
meas tran fall_one when v(dqs_b) = $&middle fall=1 td=$&rise_one
meas tran rise_two when v(dqs_b) = $&middle rise=1 td=$&fall_one
meas tran fall_two when v(dqs_b) = $&middle fall=1 td=$&rise_two
let high_drift_ps = 1e12 * abs((fall_two - rise_two) - (fall_one - rise_one))
echo "level_drift_mv = $&level_drift_mv"
echo "high_drift_ps = $&high_drift_ps"
echo "far_high_v = $&far_high_v"
echo "far_low_v = $&far_low_v"
set source = $curplot
setplot new
let time = {$source}.recent_time
setscale time
let dqs = {$source}.recent
wrdata strobe.dat dqs
.endc

.end
