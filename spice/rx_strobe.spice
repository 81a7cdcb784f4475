.subckt rx_strobe dqs_pad vref ibias vdd vss clk_e clk_o

xpreamp dqs_pad vref ibias vdd vss preamp_p preamp_n rx_preamp
xlevel preamp_p preamp_n ibias vdd vss level_p level_n rx_level

* clock buffers for eight slices
xbuffer_e level_p vdd vss clk_e rx_clkbuf
xbuffer_o level_n vdd vss clk_o rx_clkbuf

* estimated wire loads
cwire_preamp_p preamp_p vss 5f
cwire_preamp_n preamp_n vss 5f
cwire_clk_e clk_e vss 10f
cwire_clk_o clk_o vss 10f

.ends rx_strobe
