tayra lane levels: far-pad zero and one with die B terminating

* benches/lane.sh writes corner.spice and codes.spice into the run folder
.include corner.spice
.include codes.spice
.include channel/chan_pkg.spice

vddq vddq 0 {vdd}

vpu_code_a0 pu_code_a0 0 {vdd*(floor(pu_code_a)-2*floor(pu_code_a/2))}
vpu_code_a1 pu_code_a1 0 {vdd*(floor(pu_code_a/2)-2*floor(pu_code_a/4))}
vpu_code_a2 pu_code_a2 0 {vdd*(floor(pu_code_a/4)-2*floor(pu_code_a/8))}
vpu_code_a3 pu_code_a3 0 {vdd*(floor(pu_code_a/8)-2*floor(pu_code_a/16))}
vpu_code_a4 pu_code_a4 0 {vdd*(floor(pu_code_a/16)-2*floor(pu_code_a/32))}
vpu_code_a5 pu_code_a5 0 {vdd*(floor(pu_code_a/32)-2*floor(pu_code_a/64))}
vpd_code_a0 pd_code_a0 0 {vdd*(floor(pd_code_a)-2*floor(pd_code_a/2))}
vpd_code_a1 pd_code_a1 0 {vdd*(floor(pd_code_a/2)-2*floor(pd_code_a/4))}
vpd_code_a2 pd_code_a2 0 {vdd*(floor(pd_code_a/4)-2*floor(pd_code_a/8))}
vpd_code_a3 pd_code_a3 0 {vdd*(floor(pd_code_a/8)-2*floor(pd_code_a/16))}
vpd_code_a4 pd_code_a4 0 {vdd*(floor(pd_code_a/16)-2*floor(pd_code_a/32))}
vpd_code_a5 pd_code_a5 0 {vdd*(floor(pd_code_a/32)-2*floor(pd_code_a/64))}
vpu_code_b0 pu_code_b0 0 {vdd*(floor(pu_code_b)-2*floor(pu_code_b/2))}
vpu_code_b1 pu_code_b1 0 {vdd*(floor(pu_code_b/2)-2*floor(pu_code_b/4))}
vpu_code_b2 pu_code_b2 0 {vdd*(floor(pu_code_b/4)-2*floor(pu_code_b/8))}
vpu_code_b3 pu_code_b3 0 {vdd*(floor(pu_code_b/8)-2*floor(pu_code_b/16))}
vpu_code_b4 pu_code_b4 0 {vdd*(floor(pu_code_b/16)-2*floor(pu_code_b/32))}
vpu_code_b5 pu_code_b5 0 {vdd*(floor(pu_code_b/32)-2*floor(pu_code_b/64))}
vpd_code_b0 pd_code_b0 0 {vdd*(floor(pd_code_b)-2*floor(pd_code_b/2))}
vpd_code_b1 pd_code_b1 0 {vdd*(floor(pd_code_b/2)-2*floor(pd_code_b/4))}
vpd_code_b2 pd_code_b2 0 {vdd*(floor(pd_code_b/4)-2*floor(pd_code_b/8))}
vpd_code_b3 pd_code_b3 0 {vdd*(floor(pd_code_b/8)-2*floor(pd_code_b/16))}
vpd_code_b4 pd_code_b4 0 {vdd*(floor(pd_code_b/16)-2*floor(pd_code_b/32))}
vpd_code_b5 pd_code_b5 0 {vdd*(floor(pd_code_b/32)-2*floor(pd_code_b/64))}
vleg_en0 leg_en0 0 {vdd}
vleg_en1 leg_en1 0 {vdd}
vleg_en2 leg_en2 0 {vdd}
vleg_en3 leg_en3 0 {vdd}
vleg_en4 leg_en4 0 {vdd}
vleg_en5 leg_en5 0 {vdd}
vleg_en6 leg_en6 0 {vdd}

* neighbours held at VDDQ behind 34 ohm at both ends
xesd_a pad_a vddq 0 io_esd
xesd_b pad_b vddq 0 io_esd
rnb1_a nb1_a vddq 34
rnb2_a nb2_a vddq 34
rnb1_b nb1_b vddq 34
rnb2_b nb2_b vddq 34

* die A drives a zero, die B has its pull-ups on
xdrv_a pad_a pu_on_b pd_on pu_code_a0 pu_code_a1 pu_code_a2 pu_code_a3 pu_code_a4 pu_code_a5
+ pd_code_a0 pd_code_a1 pd_code_a2 pd_code_a3 pd_code_a4 pd_code_a5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq 0 tx_drv
xdrv_b pad_b 0 0 pu_code_b0 pu_code_b1 pu_code_b2 pu_code_b3 pu_code_b4 pu_code_b5
+ pd_code_b0 pd_code_b1 pd_code_b2 pd_code_b3 pd_code_b4 pd_code_b5
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq 0 tx_drv
xchan nb1_a pad_a nb2_a nb1_b pad_b nb2_b 0 chan_pkg
vpu pu_on_b 0 {vdd}
vpd pd_on 0 {vdd}

.option klu

.control
op
echo far_zero_v = $&v(pad_b)
echo near_zero_v = $&v(pad_a)
alter vpu dc=0
alter vpd dc=0
op
echo far_one_v = $&v(pad_b)
.endc
.end
