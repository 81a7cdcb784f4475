.subckt zq_cal zq pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 sel_pd clk vddq vss cmp

* phase select
xselpn sel_pu sel_pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one leg enable and two gates of each switch
xselpp sel_pu sel_pd vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseldn sel_pd_i sel_pu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two leg enables
xseldp sel_pd_i sel_pu vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up replica against rzq, on in the pull-up phase
xlegzq legzq vss pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 sel_pu vddq vss tx_leg_pu
rstrapzq legzq zq sky130_fd_pr__res_generic_m4 w=3 l=420 $ seven times the pad bus strap of tx_drv, as each of its seven legs sees it

* replica pair on the inner node, on in the pull-down phase
xlegpu legpu vss pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 sel_pd_i vddq vss tx_leg_pu
rstrappu legpu inner sky130_fd_pr__res_generic_m4 w=3 l=420 $ same strap as the zq replica
rstrappd inner legpd sky130_fd_pr__res_generic_m4 w=3 l=420 $ same strap again, the pull-down legs share the pad bus
xlegpd legpd vddq pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 sel_pd_i vddq vss tx_leg_pd

* half-supply reference from identical units, so the heads cancel
xdivt1 vddq div1 vss sky130_fd_pr__res_high_po w=8 l=31 $ 1.3 kohm a unit, two in series and two of those in parallel for each half, 990 um2 a half so the ratio holds to about 0.1 percent sigma
xdivt2 div1 half vss sky130_fd_pr__res_high_po w=8 l=31
xdivt3 vddq div2 vss sky130_fd_pr__res_high_po w=8 l=31
xdivt4 div2 half vss sky130_fd_pr__res_high_po w=8 l=31
xdivb1 half div3 vss sky130_fd_pr__res_high_po w=8 l=31
xdivb2 div3 vss vss sky130_fd_pr__res_high_po w=8 l=31
xdivb3 half div4 vss sky130_fd_pr__res_high_po w=8 l=31
xdivb4 div4 vss vss sky130_fd_pr__res_high_po w=8 l=31
xdechalf half vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, so on the scale of a decision the reference is as stiff a source as the zq pad, and 0.7 kohm behind it lets it recover from the precharge kick while zq_clk is low

* input select, the reference goes through an equal switch so both inputs see the same source
xswzqn zq sel_pu sense vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, standard devices at half supply are near threshold at ss and 0 C and left refin 10 mV high at the decision
xswzqp zq sel_pd_i sense vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswinn inner sel_pd_i sense vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswinp inner sel_pu sense vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswrefn half vddq refin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswrefp half vss refin vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF on each input, so the kickback charge moves the inputs alike and by little
xcrefin refin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock buffer
xclk1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on zq_clk
xclk1p clk_b clk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2n clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about 4 into the tail and the precharge devices
xclk2p clk_i clk_b vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator, q high while the selected node is above the reference
xcomp sense refin clk_i vddq vss q q_b zq_comparator

* q in the pull-down phase, q_b in the pull-up phase, so cmp is high for a weak leg in both
xpolqn q sel_pd_i pick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpolqp q sel_pu pick vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpolbn q_b sel_pu pick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpolbp q_b sel_pd_i pick vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
xout1n pick_b pick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout1p pick_b pick vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2n cmp pick_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the route to the logic synchroniser
xout2p cmp pick_b vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated
czq zq vss 10f
cinner inner vss 10f
csel_pu sel_pu vss 10f
csel_pd sel_pd_i vss 15f
cclk clk_i vss 5f
cpick pick vss 2f
.ends zq_cal
