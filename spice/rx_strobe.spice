.subckt rx_strobe dqs_pad vref ibias vdd vss clk_e clk_o

xpreamp dqs_pad vref ibias vdd vss preamp_p preamp_n rx_preamp
xlevel preamp_p preamp_n ibias vdd vss level_p level_n rx_level

* clock buffers for eight slices
xbuffer_e level_p vdd vss clk_e rx_clkbuf
xbuffer_o level_n vdd vss clk_o rx_clkbuf

.ends rx_strobe
