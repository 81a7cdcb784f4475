.subckt tx_leg_pu pad pu_on_b code0 code1 code2 code3 code4 code5 leg_en vddq vss

* input inverter, shared by the leg
xonp pu_on pu_on_b vddq vddq sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ fanout of about 4 into the nand inputs
xonn pu_on pu_on_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* shared leg enable
xnf foot leg_en vss vss sky130_fd_pr__nfet_01v8 w=2.46 l=0.15 ad=0.7134 as=0.7134 pd=5.5 ps=5.5 m=4 $ foot of every nand in the leg, sized to their sum because they all switch together

* main gate, nand2
xnpma gm pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 m=2 $ fast release of the pfet
xnpmb gm leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold, minimum
xnnma gm pu_on foot vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 m=3 $ 0.08 um a unit sets the turn-on edge

* finger gates, nand3
xnp0a g0 pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp0b g0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp0c g0 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn0a g0 pu_on s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn0b s0 code0 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide as the pu_on device, a stronger stack turns on early and stretches the rising pad edge
xnp1a g1 pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1b g1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1c g1 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn1a g1 pu_on s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn1b s1 code1 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2a g2 pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2b g2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2c g2 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2a g2 pu_on s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2b s2 code2 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3a g3 pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xnp3b g3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3c g3 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn3a g3 pu_on s3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnn3b s3 code3 foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnp4a g4 pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xnp4b g4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp4c g4 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn4a g4 pu_on s4 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xnn4b s4 code4 foot vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xnp5a g5 pu_on vddq vddq sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xnp5b g5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp5c g5 leg_en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn5a g5 pu_on s5 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 m=2
xnn5b s5 code5 foot vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 m=2

* branches of identical units, so the code steps are exact
xrm pad nm vss sky130_fd_pr__res_high_po w=0.35 l=8 m=51 $ 8 um unit, 45 percent of the unit at tt, same in every branch so the ratios hold
xmm nm gm vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=51 $ 55 percent of the unit at tt, so the unit moves 1.42 to 1 from ff to ss
xr0 pad n0 vss sky130_fd_pr__res_high_po w=0.35 l=8
xm0 n0 g0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1 pad n1 vss sky130_fd_pr__res_high_po w=0.35 l=8 m=2
xm1 n1 g1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xr2 pad n2 vss sky130_fd_pr__res_high_po w=0.35 l=8 m=4
xm2 n2 g2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xr3 pad n3 vss sky130_fd_pr__res_high_po w=0.35 l=8 m=8
xm3 n3 g3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xr4 pad n4 vss sky130_fd_pr__res_high_po w=0.35 l=8 m=16
xm4 n4 g4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xr5 pad n5 vss sky130_fd_pr__res_high_po w=0.35 l=8 m=32
xm5 n5 g5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32

* wire loads, estimated
cpad pad vss 6f
cin pu_on vss 4f
cfoot foot vss 3f
cgm gm vss 5f
cg5 g5 vss 3f
.ends tx_leg_pu
