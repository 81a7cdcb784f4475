.subckt tayra_dqs_rx pad vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 ibias clk_e clk_o
+ vref vddq_vref vdd_strobe vss
xvref vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vddq_vref vss vref rx_vref_dqs
xstrobe pad vref ibias vdd_strobe vss clk_e clk_o rx_strobe

cvref vref vss 5f
.ends
