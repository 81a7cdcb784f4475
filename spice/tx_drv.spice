.subckt tx_drv pad pu_on_b pd_on pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq vss

* legs
xpu0 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en0 vddq vss tx_leg_pu
xpu1 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en1 vddq vss tx_leg_pu
xpu2 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en2 vddq vss tx_leg_pu
xpu3 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en3 vddq vss tx_leg_pu
xpu4 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en4 vddq vss tx_leg_pu
xpu5 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en5 vddq vss tx_leg_pu
xpu6 bus pu_on_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en6 vddq vss tx_leg_pu
xpd0 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en0 vddq vss tx_leg_pd
xpd1 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en1 vddq vss tx_leg_pd
xpd2 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en2 vddq vss tx_leg_pd
xpd3 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en3 vddq vss tx_leg_pd
xpd4 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en4 vddq vss tx_leg_pd
xpd5 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en5 vddq vss tx_leg_pd
xpd6 bus pd_on pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en6 vddq vss tx_leg_pd

* pad bus, an m4 strap from the legs to the pad
rbus bus pad sky130_fd_pr__res_generic_m4 w=3 l=60 $ about 0.9 ohm, the zq replica carries seven times this

* wire loads, estimated
cbus bus vss 30f
cpub pu_on_b vss 15f
cpdon pd_on vss 15f
.ends tx_drv
