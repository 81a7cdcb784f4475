.subckt tayra_lane d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b clk800q clk800qb
+ mode_a0 mode_a1 mode_b0 mode_b1 rst_n_a rst_n_b
+ pu_code_a0 pu_code_a1 pu_code_a2 pu_code_a3 pu_code_a4 pu_code_a5 pd_code_a0 pd_code_a1 pd_code_a2 pd_code_a3 pd_code_a4 pd_code_a5
+ pu_code_b0 pu_code_b1 pu_code_b2 pu_code_b3 pu_code_b4 pu_code_b5 pd_code_b0 pd_code_b1 pd_code_b2 pd_code_b3 pd_code_b4 pd_code_b5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6
+ vref_code_b0 vref_code_b1 vref_code_b2 vref_code_b3 vref_code_b4 vref_code_b5
+ dqs_vref_code_b0 dqs_vref_code_b1 dqs_vref_code_b2 dqs_vref_code_b3 dqs_vref_code_b4 dqs_vref_code_b5
+ ibias_b ibias_strobe_b duty_clk duty_hi
+ nb1_a nb2_a nb1_b nb2_b qn1_a qn2_a qn1_b qn2_b
+ pad_a pad_b dqs_a dqs_b vref_b dqs_vref_b clk_e clk_o q_e q_o
+ vdd_ser_a vdd_predrv_a vddq_a vdd_dqs_tx_a vddq_dqs_a
+ vdd_predrv_b vddq_b vdd_dqs_tx_b vddq_dqs_b vdd_rx_b vdd_strobe_b vddq_vref_b vddq_dqs_vref_b vdd_load_b vdd_duty_b vss

* die A drives
xdq_tx_a d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b mode_a0 mode_a1 rst_n_a
+ pu_code_a0 pu_code_a1 pu_code_a2 pu_code_a3 pu_code_a4 pu_code_a5 pd_code_a0 pd_code_a1 pd_code_a2 pd_code_a3 pd_code_a4 pd_code_a5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 pad_a vdd_ser_a vdd_predrv_a vddq_a vss tayra_dq_tx
xdqs_tx_a clk800q clk800qb mode_a0 mode_a1 rst_n_a
+ pu_code_a0 pu_code_a1 pu_code_a2 pu_code_a3 pu_code_a4 pu_code_a5 pd_code_a0 pd_code_a1 pd_code_a2 pd_code_a3 pd_code_a4 pd_code_a5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 dqs_a vdd_dqs_tx_a vddq_dqs_a vss tayra_dqs_tx

* die A receivers are idle while it drives, so only their input loads are kept
cin_a pad_a vss 30f
cin_dqs_a dqs_a vss 30f

* package, DQ between its neighbours and DQS beside quiet lines
xchan_dq nb1_a pad_a nb2_a nb1_b pad_b nb2_b vss chan_pkg
xchan_dqs qn1_a dqs_a qn2_a qn1_b dqs_b qn2_b vss chan_pkg

* die B terminates, its pre-drivers in odt; its serialiser idles, so only the
* pre-driver and driver are kept, with the ignored data input held low
xpredrv_b vss mode_b0 mode_b1 rst_n_b clk800 clk800b vdd_predrv_b vss pu_on_b_b pd_on_b_b tx_predrv
xdrv_b pad_b pu_on_b_b pd_on_b_b pu_code_b0 pu_code_b1 pu_code_b2 pu_code_b3 pu_code_b4 pu_code_b5 pd_code_b0 pd_code_b1 pd_code_b2 pd_code_b3 pd_code_b4 pd_code_b5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq_b vss tx_drv
xesd_b pad_b vddq_b vss io_esd
cpu_on_b_b pu_on_b_b vss 9f
cpd_on_b_b pd_on_b_b vss 9f
xdqs_tx_b clk800q clk800qb mode_b0 mode_b1 rst_n_b
+ pu_code_b0 pu_code_b1 pu_code_b2 pu_code_b3 pu_code_b4 pu_code_b5 pd_code_b0 pd_code_b1 pd_code_b2 pd_code_b3 pd_code_b4 pd_code_b5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 dqs_b vdd_dqs_tx_b vddq_dqs_b vss tayra_dqs_tx

* die B receives
xdq_rx_b pad_b vref_code_b0 vref_code_b1 vref_code_b2 vref_code_b3 vref_code_b4 vref_code_b5 clk_e clk_o ibias_b
+ q_e q_o vref_b vddq_vref_b vdd_rx_b vss tayra_dq_rx
xdqs_rx_b dqs_b dqs_vref_code_b0 dqs_vref_code_b1 dqs_vref_code_b2 dqs_vref_code_b3 dqs_vref_code_b4 dqs_vref_code_b5 ibias_strobe_b
+ clk_e clk_o dqs_vref_b vddq_dqs_vref_b vdd_strobe_b vss tayra_dqs_rx
cq_e q_e vss 10f
cq_o q_o vss 10f

* seven more slices on each strobe phase
xclock_load clk_e clk_o vdd_load_b vss tayra_clock_load

* strobe duty detector at the slicer end of the clock wires, and the synchroniser input it drives
xduty_b clk_e clk_o duty_clk vdd_duty_b vss duty_hi rx_duty
cduty_hi duty_hi vss 5f
.ends
