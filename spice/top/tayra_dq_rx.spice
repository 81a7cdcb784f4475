.subckt tayra_dq_rx pad vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 clk_e clk_o ibias
+ q_e q_o vref vddq_vref vdd_rx vss
xvref vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vddq_vref vss vref rx_vref
xfe pad vref clk_e clk_o ibias vdd_rx vss q_e q_o rx_frontend

* wire estimate, 40 um ladder to pre-amplifier
cvref vref vss 5f
.ends
