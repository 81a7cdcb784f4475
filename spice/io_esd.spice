.subckt io_esd pad vddq vss
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=22 perim=44.4 $ kit esd model, two 10 um by 1.1 um stripes, the pair under 80 fF at ss over the pad range
xdp pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=22 perim=44.4 $ same stripes, its capacitance peaks as the pad nears vddq
.ends io_esd
