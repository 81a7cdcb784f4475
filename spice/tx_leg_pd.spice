.subckt tx_leg_pd pad pd_on code0 code1 code2 code3 code4 code5 leg_en vddq vss

* shared leg enable
xnf foot leg_en vss vss sky130_fd_pr__nfet_01v8 w=1.77 l=0.15 ad=0.5133 as=0.5133 pd=4.12 ps=4.12 m=4 $ foot of every nand in the leg, sized to their sum because they all switch together

* main gate, nand2 then inverter
xnpma am pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 $ fanout of about 3.5 into the inverter, wide for a fast release
xnpmb am leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold, minimum
xnnma am pd_on foot vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ slow on purpose to set the turn-on
xipm gm am vddq vddq sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 m=4 $ 0.12 um a unit sets the turn-on edge
xinm gm am vss vss sky130_fd_pr__nfet_01v8 w=1.53 l=0.15 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 m=2 $ slow release, the rising pad edge follows it

* finger gates, nand3 then inverter
xnp0a a0 pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp0b a0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp0c a0 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn0a a0 pd_on s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn0b s0 code0 foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the pd_on device, so the stack pulls down like a nand2
xip0 g0 a0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0 g0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1a a1 pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1b a1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1c a1 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn1a a1 pd_on s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn1b s1 code1 foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip1 g1 a1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1 g1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2a a2 pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2b a2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2c a2 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2a a2 pd_on s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2b s2 code2 foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip2 g2 a2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xin2 g2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3a a3 pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3b a3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3c a3 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn3a a3 pd_on s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn3b s3 code3 foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip3 g3 a3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xin3 g3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xnp4a a4 pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xnp4b a4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp4c a4 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn4a a4 pd_on s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn4b s4 code4 foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip4 g4 a4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xin4 g4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xnp5a a5 pd_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xnp5b a5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp5c a5 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn5a a5 pd_on s5 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xnn5b s5 code5 foot vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xip5 g5 a5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 m=2
xin5 g5 a5 vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42

* branches of identical units, so the code steps are exact
xrm pad nm vss sky130_fd_pr__res_high_po w=0.35 l=11 m=51 $ 11 um unit, 62 percent of the unit at tt, same in every branch so the ratios hold
xmm nm gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=51 $ 0.45 um channel, 38 percent of the unit at tt, so the unit moves 1.65 to 1 from ff to ss
xr0 pad n0 vss sky130_fd_pr__res_high_po w=0.35 l=11
xm0 n0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1 pad n1 vss sky130_fd_pr__res_high_po w=0.35 l=11 m=2
xm1 n1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xr2 pad n2 vss sky130_fd_pr__res_high_po w=0.35 l=11 m=4
xm2 n2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xr3 pad n3 vss sky130_fd_pr__res_high_po w=0.35 l=11 m=8
xm3 n3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xr4 pad n4 vss sky130_fd_pr__res_high_po w=0.35 l=11 m=16
xm4 n4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xr5 pad n5 vss sky130_fd_pr__res_high_po w=0.35 l=11 m=32
xm5 n5 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* wire loads, estimated
cpad pad vss 6f
cin pd_on vss 4f
cfoot foot vss 3f
cgm gm vss 5f
cg5 g5 vss 3f
.ends tx_leg_pd
