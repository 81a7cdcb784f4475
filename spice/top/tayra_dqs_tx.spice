.subckt tayra_dqs_tx clk800q clk800qb mode0 mode1 rst_n
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 pad vdd_tx vddq vss
* inputs tied high and low, so the strobe toggles on the quadrature clock
xmux vdd_tx vss clk800q clk800qb vdd_tx vss dqs_d tx_latch_mux
xpredrv dqs_d mode0 mode1 rst_n clk800q clk800qb vdd_tx vss pu_on_b pd_on tx_predrv
xdrv pad pu_on_b pd_on pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq vss tx_drv
xesd pad vddq vss io_esd

* wire estimates as in the data slice
cdqs_d dqs_d vss 4f
cpu_on_b pu_on_b vss 9f
cpd_on pd_on vss 9f
.ends
