.subckt rx_frontend pad vref clk_e clk_o ibias vdd vss q_e q_o

* amplifier chain, the same as in rx_strobe
xpreamp pad vref ibias vdd vss preamp_p preamp_n rx_preamp
xlevel preamp_p preamp_n ibias vdd vss level_p level_n rx_level

* aperture delay
* one extra buffer delays the data by roughly the slicer's aperture (about 60 ps at tt), because the slicer
* decides well after its clock crosses mid-rail. rx_level still drives one rx_clkbuf input, as in rx_strobe.
xdelay_p level_p vdd vss delayed_p rx_clkbuf
xdelay_n level_n vdd vss delayed_n rx_clkbuf
xbuffer_p delayed_p vdd vss data_p rx_clkbuf
xbuffer_n delayed_n vdd vss data_n rx_clkbuf

* dummy load on each data net
* seven slicer clock loads and a MIM copy of the clock wire make each data buffer carry what a strobe buffer drives
xdummy_p1 data_p vdd vss rx_clkload
xdummy_p2 data_p vdd vss rx_clkload
xdummy_p3 data_p vdd vss rx_clkload
xdummy_p4 data_p vdd vss rx_clkload
xdummy_p5 data_p vdd vss rx_clkload
xdummy_p6 data_p vdd vss rx_clkload
xdummy_p7 data_p vdd vss rx_clkload
xwire_p data_p vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, the clock wire across eight slices
xdummy_n1 data_n vdd vss rx_clkload
xdummy_n2 data_n vdd vss rx_clkload
xdummy_n3 data_n vdd vss rx_clkload
xdummy_n4 data_n vdd vss rx_clkload
xdummy_n5 data_n vdd vss rx_clkload
xdummy_n6 data_n vdd vss rx_clkload
xdummy_n7 data_n vdd vss rx_clkload
xwire_n data_n vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* slicers
xslicer_e data_p data_n clk_e vdd vss slice_e_p slice_e_n rx_slicer
xslicer_o data_p data_n clk_o vdd vss slice_o_p slice_o_n rx_slicer
xlatch_e slice_e_n slice_e_p vdd vss q_e q_e_b rx_srlatch
xlatch_o slice_o_n slice_o_p vdd vss q_o q_o_b rx_srlatch

.ends rx_frontend
