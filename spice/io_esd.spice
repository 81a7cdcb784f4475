.subckt io_esd pad vddq vss
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=34 perim=46.8 $ two 10 um by 1.7 um stripes, the pair kept under 80 fF at ss over the pad range
xdp pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=34 perim=46.8 $ same stripes, its capacitance peaks as the pad nears vddq
.ends io_esd
