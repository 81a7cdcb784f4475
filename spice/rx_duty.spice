.subckt rx_duty clk_e clk_o clk vdd vss duty_hi

* first filter section
xr1e clk_e mid_e vss sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm, under 1 percent of a clock buffer's drive
xr1o clk_o mid_o vss sky130_fd_pr__res_high_po_0p35 l=24
xc1e mid_e vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, 10 ns with the resistor
xc1o mid_o vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* second filter section
* four times the impedance of the first, so the sections interact little (poles near 16 and 6 ns)
xr2e mid_e filt_e vss sky130_fd_pr__res_high_po_0p35 l=99 $ 100 kohm
xr2o mid_o filt_o vss sky130_fd_pr__res_high_po_0p35 l=99
xc2e filt_e vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, about 100 fF with the preamplifier gate
xc2o filt_o vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* preamplifier, static so the latch kicks nothing back into the filters
xtail tail vss vss sky130_fd_pr__res_high_po_0p35 l=39 $ about 5 uA, set by the 0.5 vdd common mode of the filtered clocks
xin_e amp_n filt_e tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a side for about 3 mV offset sigma
xin_o amp_p filt_o tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n vdd amp_n vss sky130_fd_pr__res_high_po_0p35 l=199 $ 200 kohm, gain near 14 with the latch inputs near 1.3 V
xload_p vdd amp_p vss sky130_fd_pr__res_high_po_0p35 l=199

* latch and hold
xclk1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk2n clk_latch clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and precharge, about 15 fF
xclk2p clk_latch clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch amp_p amp_n clk_latch vdd vss latch_p latch_n rx_slicer

* equal loads on both latch outputs
* The hold latch loads its two inputs unequally, which decided small inputs against their sign, so each
* latch output drives one identical inverter pair and the hold latch sits behind them.
xbuf1pn buf_p_b latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1pp buf_p_b latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2pn buf_p buf_p_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one hold latch input
xbuf2pp buf_p buf_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1nn buf_n_b latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1np buf_n_b latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2nn buf_n buf_n_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2np buf_n buf_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold buf_n buf_p vdd vss duty_hi duty_hi_b rx_srlatch

* estimated wire loads
cwire_clk_e clk_e vss 2f
cwire_clk_o clk_o vss 2f
cwire_amp_p amp_p vss 2f
cwire_amp_n amp_n vss 2f
cwire_duty_hi duty_hi vss 5f

.ends rx_duty
