tayra lane timing: die A's pad edge into the channel and die B's termination

* benches/lane.sh writes corner.spice, stdcells.spice, codes.spice and
* levels.spice (near_zero, the driving pad's zero level) into the run folder
.include corner.spice
.include stdcells.spice
.include codes.spice
.include levels.spice
.include channel/chan_pkg.spice
.include spice/top/tayra_dq_tx.spice

* every data input falls 10 ns after the first clock edge, word 2
.param clock_start=2n switch={clock_start+10n+300p}

vbench vbench 0 {vdd}
vterm vterm 0 {vdd}
v_vdd_ser_a vdd_ser_a 0 {vdd}
v_vdd_predrv_a vdd_predrv_a 0 {vdd}
v_vddq_a vddq_a 0 {vdd}
v_vdd_predrv_b vdd_predrv_b 0 {vdd}
v_vddq_b vddq_b 0 {vdd}

* Clocks come from 50 ohm sources through kit inverters, each source sending
* the complement of its clock. The sources are tanh(k sin) waves with the 40 ps
* 10 to 90 % edges and the crossing times of 50 ps ramps, because each ramp
* corner is a breakpoint after which ngspice restarts at a tenth of its step.
.param half800=625p half400=1.25n half200=2.5n
.param fall800={clock_start+25p} fall800q={fall800+312.5p}
.param hold800={fall800-half800/2} hold800q={fall800q-half800/2}
.param hold400={fall800-half400/2} hold200={fall800-half200/2}
.param sharp800={1.0986*half800/(3.14159265*20p)} sharp400={2*sharp800} sharp200={4*sharp800}
bclk800_src clk800_src 0 v = time < hold800 ? vdd : vdd/2*(1-tanh(sharp800*sin(pi*(time-fall800)/half800)))
bclk800b_src clk800b_src 0 v = time < hold800 ? 0 : vdd/2*(1+tanh(sharp800*sin(pi*(time-fall800)/half800)))
bclk400_src clk400_src 0 v = time < hold400 ? vdd : vdd/2*(1-tanh(sharp400*sin(pi*(time-fall800)/half400)))
bclk400b_src clk400b_src 0 v = time < hold400 ? 0 : vdd/2*(1+tanh(sharp400*sin(pi*(time-fall800)/half400)))
bclk200_src clk200_src 0 v = time < hold200 ? vdd : vdd/2*(1-tanh(sharp200*sin(pi*(time-fall800)/half200)))
bclk200b_src clk200b_src 0 v = time < hold200 ? 0 : vdd/2*(1+tanh(sharp200*sin(pi*(time-fall800)/half200)))
rclk800_src clk800_src clk800_in 50
rclk800b_src clk800b_src clk800b_in 50
rclk400_src clk400_src clk400_in 50
rclk400b_src clk400b_src clk400b_in 50
rclk200_src clk200_src clk200_in 50
rclk200b_src clk200b_src clk200b_in 50
xclk800_inv clk800_in 0 0 vbench vbench clk800 sky130_fd_sc_hd__inv_4
xclk800b_inv clk800b_in 0 0 vbench vbench clk800b sky130_fd_sc_hd__inv_4
xclk400_inv clk400_in 0 0 vbench vbench clk400 sky130_fd_sc_hd__inv_4
xclk400b_inv clk400b_in 0 0 vbench vbench clk400b sky130_fd_sc_hd__inv_4
xclk200_inv clk200_in 0 0 vbench vbench clk200 sky130_fd_sc_hd__inv_4
xclk200b_inv clk200b_in 0 0 vbench vbench clk200b sky130_fd_sc_hd__inv_4

* data, complemented at the source for the bench inverters
vd0 d0_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd1 d1_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd2 d2_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd3 d3_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd4 d4_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd5 d5_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd6 d6_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
vd7 d7_src 0 pwl(0 0 {switch} 0 {switch+50p} {vdd})
rd0_src d0_src d0_in 50
rd1_src d1_src d1_in 50
rd2_src d2_src d2_in 50
rd3_src d3_src d3_in 50
rd4_src d4_src d4_in 50
rd5_src d5_src d5_in 50
rd6_src d6_src d6_in 50
rd7_src d7_src d7_in 50
xd0_inv d0_in 0 0 vbench vbench d0 sky130_fd_sc_hd__inv_4
xd1_inv d1_in 0 0 vbench vbench d1 sky130_fd_sc_hd__inv_4
xd2_inv d2_in 0 0 vbench vbench d2 sky130_fd_sc_hd__inv_4
xd3_inv d3_in 0 0 vbench vbench d3 sky130_fd_sc_hd__inv_4
xd4_inv d4_in 0 0 vbench vbench d4 sky130_fd_sc_hd__inv_4
xd5_inv d5_in 0 0 vbench vbench d5 sky130_fd_sc_hd__inv_4
xd6_inv d6_in 0 0 vbench vbench d6 sky130_fd_sc_hd__inv_4
xd7_inv d7_in 0 0 vbench vbench d7 sky130_fd_sc_hd__inv_4

vmode_a0 mode_a0 0 {vdd}
vmode_a1 mode_a1 0 0
vmode_b0 mode_b0 0 0
vmode_b1 mode_b1 0 {vdd}
* the logic's reset, released before the run
vrst_n rst_n 0 {vdd}

vpu_code_a0 pu_code_a0 0 {vdd*(floor(pu_code_a)-2*floor(pu_code_a/2))}
vpu_code_a1 pu_code_a1 0 {vdd*(floor(pu_code_a/2)-2*floor(pu_code_a/4))}
vpu_code_a2 pu_code_a2 0 {vdd*(floor(pu_code_a/4)-2*floor(pu_code_a/8))}
vpu_code_a3 pu_code_a3 0 {vdd*(floor(pu_code_a/8)-2*floor(pu_code_a/16))}
vpu_code_a4 pu_code_a4 0 {vdd*(floor(pu_code_a/16)-2*floor(pu_code_a/32))}
vpu_code_a5 pu_code_a5 0 {vdd*(floor(pu_code_a/32)-2*floor(pu_code_a/64))}
vpd_code_a0 pd_code_a0 0 {vdd*(floor(pd_code_a)-2*floor(pd_code_a/2))}
vpd_code_a1 pd_code_a1 0 {vdd*(floor(pd_code_a/2)-2*floor(pd_code_a/4))}
vpd_code_a2 pd_code_a2 0 {vdd*(floor(pd_code_a/4)-2*floor(pd_code_a/8))}
vpd_code_a3 pd_code_a3 0 {vdd*(floor(pd_code_a/8)-2*floor(pd_code_a/16))}
vpd_code_a4 pd_code_a4 0 {vdd*(floor(pd_code_a/16)-2*floor(pd_code_a/32))}
vpd_code_a5 pd_code_a5 0 {vdd*(floor(pd_code_a/32)-2*floor(pd_code_a/64))}
vpu_code_b0 pu_code_b0 0 {vdd*(floor(pu_code_b)-2*floor(pu_code_b/2))}
vpu_code_b1 pu_code_b1 0 {vdd*(floor(pu_code_b/2)-2*floor(pu_code_b/4))}
vpu_code_b2 pu_code_b2 0 {vdd*(floor(pu_code_b/4)-2*floor(pu_code_b/8))}
vpu_code_b3 pu_code_b3 0 {vdd*(floor(pu_code_b/8)-2*floor(pu_code_b/16))}
vpu_code_b4 pu_code_b4 0 {vdd*(floor(pu_code_b/16)-2*floor(pu_code_b/32))}
vpu_code_b5 pu_code_b5 0 {vdd*(floor(pu_code_b/32)-2*floor(pu_code_b/64))}
vpd_code_b0 pd_code_b0 0 {vdd*(floor(pd_code_b)-2*floor(pd_code_b/2))}
vpd_code_b1 pd_code_b1 0 {vdd*(floor(pd_code_b/2)-2*floor(pd_code_b/4))}
vpd_code_b2 pd_code_b2 0 {vdd*(floor(pd_code_b/4)-2*floor(pd_code_b/8))}
vpd_code_b3 pd_code_b3 0 {vdd*(floor(pd_code_b/8)-2*floor(pd_code_b/16))}
vpd_code_b4 pd_code_b4 0 {vdd*(floor(pd_code_b/16)-2*floor(pd_code_b/32))}
vpd_code_b5 pd_code_b5 0 {vdd*(floor(pd_code_b/32)-2*floor(pd_code_b/64))}
vleg_en0 leg_en0 0 {vdd}
vleg_en1 leg_en1 0 {vdd}
vleg_en2 leg_en2 0 {vdd}
vleg_en3 leg_en3 0 {vdd}
vleg_en4 leg_en4 0 {vdd}
vleg_en5 leg_en5 0 {vdd}
vleg_en6 leg_en6 0 {vdd}

* neighbours held at VDDQ behind 34 ohm, terminated by 34 ohm to VDDQ
vnb nb_src 0 {vdd}
rnb1_a nb_src nb1_a 34
rnb2_a nb_src nb2_a 34
rnb1_b nb1_b vterm 34
rnb2_b nb2_b vterm 34

* die A's data transmitter, die B's termination alone
xdq_tx_a d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b mode_a0 mode_a1 rst_n
+ pu_code_a0 pu_code_a1 pu_code_a2 pu_code_a3 pu_code_a4 pu_code_a5 pd_code_a0 pd_code_a1 pd_code_a2 pd_code_a3 pd_code_a4 pd_code_a5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 pad_a vdd_ser_a vdd_predrv_a vddq_a 0 tayra_dq_tx
cin_a pad_a 0 30f
xchan nb1_a pad_a nb2_a nb1_b pad_b nb2_b 0 chan_pkg
xpredrv_b 0 mode_b0 mode_b1 rst_n clk800 clk800b vdd_predrv_b 0 pu_on_b_b pd_on_b_b tx_predrv
xdrv_b pad_b pu_on_b_b pd_on_b_b pu_code_b0 pu_code_b1 pu_code_b2 pu_code_b3 pu_code_b4 pu_code_b5
+ pd_code_b0 pd_code_b1 pd_code_b2 pd_code_b3 pd_code_b4 pd_code_b5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq_b 0 tx_drv
xesd_b pad_b vddq_b 0 io_esd
cin_b pad_b 0 30f

* device bypass and reltol 2e-3 moved no clock or pad edge of a 15 ns profile
* run by more than 2.2 ps, nor its energy by more than 0.03 %
.option klu bypass=1 reltol=2e-3
.tran 5p 24n 0 20p

.meas tran fall_mid when v(pad_a)={vdd-0.5*(vdd-near_zero)} fall=1 from={switch}
.meas tran fall_20 when v(pad_a)={vdd-0.2*(vdd-near_zero)} fall=1 from={switch}
.meas tran fall_80 when v(pad_a)={vdd-0.8*(vdd-near_zero)} fall=1 from={switch}

.control
save v(pad_a)
run
* batch mode would run the .tran line once more after this block, because the deck has .meas lines
quit
.endc
.end
