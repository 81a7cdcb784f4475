.subckt tayra_dq_tx d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b mode0 mode1 rst_n
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 pad vdd_ser vdd_predrv vddq vss
xser d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b vdd_ser vss dout tx_ser8
xpredrv dout mode0 mode1 rst_n clk800 clk800b vdd_predrv vss pu_on_b pd_on tx_predrv
xdrv pad pu_on_b pd_on pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq vss tx_drv
xesd pad vddq vss io_esd

* wire estimates, 30 um serialiser to pre-driver, 60 um pre-driver across the legs
cdout dout vss 4f
cpu_on_b pu_on_b vss 9f
cpd_on pd_on vss 9f
.ends
