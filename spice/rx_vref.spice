.subckt rx_vref code0 code1 code2 code3 code4 code5 vddq vss vref

* resistor string
xr1 vss low1 vss sky130_fd_pr__res_high_po_5p73 l=5 $ 5.73 um wide for about 0.6 % unit matching, 5 um long for 29 uA at tt and 35 uA at ff
xr2 low1 low2 vss sky130_fd_pr__res_high_po_5p73 l=5
xr3 low2 low3 vss sky130_fd_pr__res_high_po_5p73 l=5
xr4 low3 low4 vss sky130_fd_pr__res_high_po_5p73 l=5
xr5 low4 low5 vss sky130_fd_pr__res_high_po_5p73 l=5
xr6 low5 low6 vss sky130_fd_pr__res_high_po_5p73 l=5
xr7 low6 low7 vss sky130_fd_pr__res_high_po_5p73 l=5
xr8 low7 low8 vss sky130_fd_pr__res_high_po_5p73 l=5
xr9 low8 low9 vss sky130_fd_pr__res_high_po_5p73 l=5
xr10 low9 low10 vss sky130_fd_pr__res_high_po_5p73 l=5
xr11 low10 low11 vss sky130_fd_pr__res_high_po_5p73 l=5
xr12 low11 low12 vss sky130_fd_pr__res_high_po_5p73 l=5
xr13 low12 low13 vss sky130_fd_pr__res_high_po_5p73 l=5
xr14 low13 low14 vss sky130_fd_pr__res_high_po_5p73 l=5
xr15 low14 low15 vss sky130_fd_pr__res_high_po_5p73 l=5
xr16 low15 low16 vss sky130_fd_pr__res_high_po_5p73 l=5
xr17 low16 low17 vss sky130_fd_pr__res_high_po_5p73 l=5
xr18 low17 low18 vss sky130_fd_pr__res_high_po_5p73 l=5
xr19 low18 low19 vss sky130_fd_pr__res_high_po_5p73 l=5
xr20 low19 low20 vss sky130_fd_pr__res_high_po_5p73 l=5
xr21 low20 low21 vss sky130_fd_pr__res_high_po_5p73 l=5
xr22 low21 low22 vss sky130_fd_pr__res_high_po_5p73 l=5
xr23 low22 low23 vss sky130_fd_pr__res_high_po_5p73 l=5
xr24 low23 low24 vss sky130_fd_pr__res_high_po_5p73 l=5
xr25 low24 low25 vss sky130_fd_pr__res_high_po_5p73 l=5
xr26 low25 low26 vss sky130_fd_pr__res_high_po_5p73 l=5
xr27 low26 low27 vss sky130_fd_pr__res_high_po_5p73 l=5
xr28 low27 low28 vss sky130_fd_pr__res_high_po_5p73 l=5
xr29 low28 low29 vss sky130_fd_pr__res_high_po_5p73 l=5
xr30 low29 low30 vss sky130_fd_pr__res_high_po_5p73 l=5
xr31 low30 low31 vss sky130_fd_pr__res_high_po_5p73 l=5
xr32 low31 low32 vss sky130_fd_pr__res_high_po_5p73 l=5
xr33 low32 low33 vss sky130_fd_pr__res_high_po_5p73 l=5
xr34 low33 low34 vss sky130_fd_pr__res_high_po_5p73 l=5
xr35 low34 low35 vss sky130_fd_pr__res_high_po_5p73 l=5
xr36 low35 low36 vss sky130_fd_pr__res_high_po_5p73 l=5
xr37 low36 low37 vss sky130_fd_pr__res_high_po_5p73 l=5
xr38 low37 low38 vss sky130_fd_pr__res_high_po_5p73 l=5
xr39 low38 low39 vss sky130_fd_pr__res_high_po_5p73 l=5
xr40 low39 low40 vss sky130_fd_pr__res_high_po_5p73 l=5
xr41 low40 low41 vss sky130_fd_pr__res_high_po_5p73 l=5
xr42 low41 low42 vss sky130_fd_pr__res_high_po_5p73 l=5
xr43 low42 low43 vss sky130_fd_pr__res_high_po_5p73 l=5
xr44 low43 low44 vss sky130_fd_pr__res_high_po_5p73 l=5
xr45 low44 low45 vss sky130_fd_pr__res_high_po_5p73 l=5
xr46 low45 low46 vss sky130_fd_pr__res_high_po_5p73 l=5
xr47 low46 low47 vss sky130_fd_pr__res_high_po_5p73 l=5
xr48 low47 low48 vss sky130_fd_pr__res_high_po_5p73 l=5
xr49 low48 low49 vss sky130_fd_pr__res_high_po_5p73 l=5
xr50 low49 low50 vss sky130_fd_pr__res_high_po_5p73 l=5
xr51 low50 low51 vss sky130_fd_pr__res_high_po_5p73 l=5
xr52 low51 low52 vss sky130_fd_pr__res_high_po_5p73 l=5
xr53 low52 low53 vss sky130_fd_pr__res_high_po_5p73 l=5
xr54 low53 low54 vss sky130_fd_pr__res_high_po_5p73 l=5
xr55 low54 low55 vss sky130_fd_pr__res_high_po_5p73 l=5
xr56 low55 low56 vss sky130_fd_pr__res_high_po_5p73 l=5
xr57 low56 low57 vss sky130_fd_pr__res_high_po_5p73 l=5
xr58 low57 low58 vss sky130_fd_pr__res_high_po_5p73 l=5
xr59 low58 low59 vss sky130_fd_pr__res_high_po_5p73 l=5
xr60 low59 low60 vss sky130_fd_pr__res_high_po_5p73 l=5
xr61 low60 low61 vss sky130_fd_pr__res_high_po_5p73 l=5
xr62 low61 low62 vss sky130_fd_pr__res_high_po_5p73 l=5
xr63 low62 low63 vss sky130_fd_pr__res_high_po_5p73 l=5
xr64 low63 low64 vss sky130_fd_pr__res_high_po_5p73 l=5
xr65 low64 low65 vss sky130_fd_pr__res_high_po_5p73 l=5
xr66 low65 low66 vss sky130_fd_pr__res_high_po_5p73 l=5
xr67 low66 low67 vss sky130_fd_pr__res_high_po_5p73 l=5
xr68 low67 low68 vss sky130_fd_pr__res_high_po_5p73 l=5
xr69 low68 low69 vss sky130_fd_pr__res_high_po_5p73 l=5
xr70 low69 low70 vss sky130_fd_pr__res_high_po_5p73 l=5
xr71 low70 low71 vss sky130_fd_pr__res_high_po_5p73 l=5
xr72 low71 low72 vss sky130_fd_pr__res_high_po_5p73 l=5
xr73 low72 low73 vss sky130_fd_pr__res_high_po_5p73 l=5
xr74 low73 low74 vss sky130_fd_pr__res_high_po_5p73 l=5
xr75 low74 low75 vss sky130_fd_pr__res_high_po_5p73 l=5
xr76 low75 low76 vss sky130_fd_pr__res_high_po_5p73 l=5
xr77 low76 low77 vss sky130_fd_pr__res_high_po_5p73 l=5
xr78 low77 low78 vss sky130_fd_pr__res_high_po_5p73 l=5
xr79 low78 low79 vss sky130_fd_pr__res_high_po_5p73 l=5
xr80 low79 low80 vss sky130_fd_pr__res_high_po_5p73 l=5
xr81 low80 low81 vss sky130_fd_pr__res_high_po_5p73 l=5
xr82 low81 low82 vss sky130_fd_pr__res_high_po_5p73 l=5
xr83 low82 low83 vss sky130_fd_pr__res_high_po_5p73 l=5
xr84 low83 low84 vss sky130_fd_pr__res_high_po_5p73 l=5
xr85 low84 low85 vss sky130_fd_pr__res_high_po_5p73 l=5
xr86 low85 low86 vss sky130_fd_pr__res_high_po_5p73 l=5
xr87 low86 low87 vss sky130_fd_pr__res_high_po_5p73 l=5
xr88 low87 low88 vss sky130_fd_pr__res_high_po_5p73 l=5
xr89 low88 low89 vss sky130_fd_pr__res_high_po_5p73 l=5
xr90 low89 low90 vss sky130_fd_pr__res_high_po_5p73 l=5
xr91 low90 low91 vss sky130_fd_pr__res_high_po_5p73 l=5
xr92 low91 low92 vss sky130_fd_pr__res_high_po_5p73 l=5
xr93 low92 low93 vss sky130_fd_pr__res_high_po_5p73 l=5
xr94 low93 low94 vss sky130_fd_pr__res_high_po_5p73 l=5
xr95 low94 low95 vss sky130_fd_pr__res_high_po_5p73 l=5
xr96 low95 low96 vss sky130_fd_pr__res_high_po_5p73 l=5

xr97 low96 tap0 vss sky130_fd_pr__res_high_po_5p73 l=5
xr98 tap0 tap1 vss sky130_fd_pr__res_high_po_5p73 l=5
xr99 tap1 tap2 vss sky130_fd_pr__res_high_po_5p73 l=5
xr100 tap2 tap3 vss sky130_fd_pr__res_high_po_5p73 l=5
xr101 tap3 tap4 vss sky130_fd_pr__res_high_po_5p73 l=5
xr102 tap4 tap5 vss sky130_fd_pr__res_high_po_5p73 l=5
xr103 tap5 tap6 vss sky130_fd_pr__res_high_po_5p73 l=5
xr104 tap6 tap7 vss sky130_fd_pr__res_high_po_5p73 l=5
xr105 tap7 tap8 vss sky130_fd_pr__res_high_po_5p73 l=5
xr106 tap8 tap9 vss sky130_fd_pr__res_high_po_5p73 l=5
xr107 tap9 tap10 vss sky130_fd_pr__res_high_po_5p73 l=5
xr108 tap10 tap11 vss sky130_fd_pr__res_high_po_5p73 l=5
xr109 tap11 tap12 vss sky130_fd_pr__res_high_po_5p73 l=5
xr110 tap12 tap13 vss sky130_fd_pr__res_high_po_5p73 l=5
xr111 tap13 tap14 vss sky130_fd_pr__res_high_po_5p73 l=5
xr112 tap14 tap15 vss sky130_fd_pr__res_high_po_5p73 l=5
xr113 tap15 tap16 vss sky130_fd_pr__res_high_po_5p73 l=5
xr114 tap16 tap17 vss sky130_fd_pr__res_high_po_5p73 l=5
xr115 tap17 tap18 vss sky130_fd_pr__res_high_po_5p73 l=5
xr116 tap18 tap19 vss sky130_fd_pr__res_high_po_5p73 l=5
xr117 tap19 tap20 vss sky130_fd_pr__res_high_po_5p73 l=5
xr118 tap20 tap21 vss sky130_fd_pr__res_high_po_5p73 l=5
xr119 tap21 tap22 vss sky130_fd_pr__res_high_po_5p73 l=5
xr120 tap22 tap23 vss sky130_fd_pr__res_high_po_5p73 l=5
xr121 tap23 tap24 vss sky130_fd_pr__res_high_po_5p73 l=5
xr122 tap24 tap25 vss sky130_fd_pr__res_high_po_5p73 l=5
xr123 tap25 tap26 vss sky130_fd_pr__res_high_po_5p73 l=5
xr124 tap26 tap27 vss sky130_fd_pr__res_high_po_5p73 l=5
xr125 tap27 tap28 vss sky130_fd_pr__res_high_po_5p73 l=5
xr126 tap28 tap29 vss sky130_fd_pr__res_high_po_5p73 l=5
xr127 tap29 tap30 vss sky130_fd_pr__res_high_po_5p73 l=5
xr128 tap30 tap31 vss sky130_fd_pr__res_high_po_5p73 l=5
xr129 tap31 tap32 vss sky130_fd_pr__res_high_po_5p73 l=5
xr130 tap32 tap33 vss sky130_fd_pr__res_high_po_5p73 l=5
xr131 tap33 tap34 vss sky130_fd_pr__res_high_po_5p73 l=5
xr132 tap34 tap35 vss sky130_fd_pr__res_high_po_5p73 l=5
xr133 tap35 tap36 vss sky130_fd_pr__res_high_po_5p73 l=5
xr134 tap36 tap37 vss sky130_fd_pr__res_high_po_5p73 l=5
xr135 tap37 tap38 vss sky130_fd_pr__res_high_po_5p73 l=5
xr136 tap38 tap39 vss sky130_fd_pr__res_high_po_5p73 l=5
xr137 tap39 tap40 vss sky130_fd_pr__res_high_po_5p73 l=5
xr138 tap40 tap41 vss sky130_fd_pr__res_high_po_5p73 l=5
xr139 tap41 tap42 vss sky130_fd_pr__res_high_po_5p73 l=5
xr140 tap42 tap43 vss sky130_fd_pr__res_high_po_5p73 l=5
xr141 tap43 tap44 vss sky130_fd_pr__res_high_po_5p73 l=5
xr142 tap44 tap45 vss sky130_fd_pr__res_high_po_5p73 l=5
xr143 tap45 tap46 vss sky130_fd_pr__res_high_po_5p73 l=5
xr144 tap46 tap47 vss sky130_fd_pr__res_high_po_5p73 l=5
xr145 tap47 tap48 vss sky130_fd_pr__res_high_po_5p73 l=5
xr146 tap48 tap49 vss sky130_fd_pr__res_high_po_5p73 l=5
xr147 tap49 tap50 vss sky130_fd_pr__res_high_po_5p73 l=5
xr148 tap50 tap51 vss sky130_fd_pr__res_high_po_5p73 l=5
xr149 tap51 tap52 vss sky130_fd_pr__res_high_po_5p73 l=5
xr150 tap52 tap53 vss sky130_fd_pr__res_high_po_5p73 l=5
xr151 tap53 tap54 vss sky130_fd_pr__res_high_po_5p73 l=5
xr152 tap54 tap55 vss sky130_fd_pr__res_high_po_5p73 l=5
xr153 tap55 tap56 vss sky130_fd_pr__res_high_po_5p73 l=5
xr154 tap56 tap57 vss sky130_fd_pr__res_high_po_5p73 l=5
xr155 tap57 tap58 vss sky130_fd_pr__res_high_po_5p73 l=5
xr156 tap58 tap59 vss sky130_fd_pr__res_high_po_5p73 l=5
xr157 tap59 tap60 vss sky130_fd_pr__res_high_po_5p73 l=5
xr158 tap60 tap61 vss sky130_fd_pr__res_high_po_5p73 l=5
xr159 tap61 tap62 vss sky130_fd_pr__res_high_po_5p73 l=5
xr160 tap62 tap63 vss sky130_fd_pr__res_high_po_5p73 l=5

xr161 tap63 high1 vss sky130_fd_pr__res_high_po_5p73 l=5
xr162 high1 high2 vss sky130_fd_pr__res_high_po_5p73 l=5
xr163 high2 high3 vss sky130_fd_pr__res_high_po_5p73 l=5
xr164 high3 high4 vss sky130_fd_pr__res_high_po_5p73 l=5
xr165 high4 high5 vss sky130_fd_pr__res_high_po_5p73 l=5
xr166 high5 high6 vss sky130_fd_pr__res_high_po_5p73 l=5
xr167 high6 high7 vss sky130_fd_pr__res_high_po_5p73 l=5
xr168 high7 high8 vss sky130_fd_pr__res_high_po_5p73 l=5
xr169 high8 high9 vss sky130_fd_pr__res_high_po_5p73 l=5
xr170 high9 high10 vss sky130_fd_pr__res_high_po_5p73 l=5
xr171 high10 high11 vss sky130_fd_pr__res_high_po_5p73 l=5
xr172 high11 high12 vss sky130_fd_pr__res_high_po_5p73 l=5
xr173 high12 high13 vss sky130_fd_pr__res_high_po_5p73 l=5
xr174 high13 high14 vss sky130_fd_pr__res_high_po_5p73 l=5
xr175 high14 high15 vss sky130_fd_pr__res_high_po_5p73 l=5
xr176 high15 high16 vss sky130_fd_pr__res_high_po_5p73 l=5
xr177 high16 vddq vss sky130_fd_pr__res_high_po_5p73 l=5

* input buffers
xin0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static decode
xin0p code0_b code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf0n code0_buf code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf0p code0_buf code0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1p code1_b code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf1n code1_buf code1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p code1_buf code1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2p code2_b code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n code2_buf code2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p code2_buf code2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin3p code3_b code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf3n code3_buf code3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3p code3_buf code3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin4p code4_b code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4n code4_buf code4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4p code4_buf code4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin5n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin5p code5_b code5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf5n code5_buf code5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf5p code5_buf code5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine select from code0 to code2
xfine0na fine0_b code2_b fine0_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0nb fine0_stack1 code1_b fine0_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0nc fine0_stack2 code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0pa fine0_b code2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0pb fine0_b code1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0pc fine0_b code0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0in fine0 fine0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0ip fine0 fine0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight switch gates, about 0.1 pF with wiring, in under 1 ns
xfine1na fine1_b code2_b fine1_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1nb fine1_stack1 code1_b fine1_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1nc fine1_stack2 code0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1pa fine1_b code2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1pb fine1_b code1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1pc fine1_b code0_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1in fine1 fine1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1ip fine1 fine1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine2na fine2_b code2_b fine2_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2nb fine2_stack1 code1_buf fine2_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2nc fine2_stack2 code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2pa fine2_b code2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2pb fine2_b code1_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2pc fine2_b code0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2in fine2 fine2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2ip fine2 fine2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine3na fine3_b code2_b fine3_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3nb fine3_stack1 code1_buf fine3_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3nc fine3_stack2 code0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3pa fine3_b code2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3pb fine3_b code1_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3pc fine3_b code0_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3in fine3 fine3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3ip fine3 fine3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine4na fine4_b code2_buf fine4_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4nb fine4_stack1 code1_b fine4_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4nc fine4_stack2 code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4pa fine4_b code2_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4pb fine4_b code1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4pc fine4_b code0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4in fine4 fine4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4ip fine4 fine4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine5na fine5_b code2_buf fine5_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5nb fine5_stack1 code1_b fine5_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5nc fine5_stack2 code0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5pa fine5_b code2_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5pb fine5_b code1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5pc fine5_b code0_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5in fine5 fine5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5ip fine5 fine5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine6na fine6_b code2_buf fine6_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6nb fine6_stack1 code1_buf fine6_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6nc fine6_stack2 code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6pa fine6_b code2_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6pb fine6_b code1_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6pc fine6_b code0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6in fine6 fine6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6ip fine6 fine6_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine7na fine7_b code2_buf fine7_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7nb fine7_stack1 code1_buf fine7_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7nc fine7_stack2 code0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7pa fine7_b code2_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7pb fine7_b code1_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7pc fine7_b code0_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7in fine7 fine7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7ip fine7 fine7_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* coarse select from code3 to code5
xcoarse0na coarse0_b code5_b coarse0_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0nb coarse0_stack1 code4_b coarse0_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0nc coarse0_stack2 code3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0pa coarse0_b code5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0pb coarse0_b code4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0pc coarse0_b code3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0in coarse0 coarse0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0ip coarse0 coarse0_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse1na coarse1_b code5_b coarse1_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1nb coarse1_stack1 code4_b coarse1_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1nc coarse1_stack2 code3_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1pa coarse1_b code5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1pb coarse1_b code4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1pc coarse1_b code3_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1in coarse1 coarse1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1ip coarse1 coarse1_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse2na coarse2_b code5_b coarse2_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2nb coarse2_stack1 code4_buf coarse2_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2nc coarse2_stack2 code3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2pa coarse2_b code5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2pb coarse2_b code4_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2pc coarse2_b code3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2in coarse2 coarse2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2ip coarse2 coarse2_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse3na coarse3_b code5_b coarse3_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3nb coarse3_stack1 code4_buf coarse3_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3nc coarse3_stack2 code3_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3pa coarse3_b code5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3pb coarse3_b code4_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3pc coarse3_b code3_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3in coarse3 coarse3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3ip coarse3 coarse3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse4na coarse4_b code5_buf coarse4_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4nb coarse4_stack1 code4_b coarse4_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4nc coarse4_stack2 code3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4pa coarse4_b code5_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4pb coarse4_b code4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4pc coarse4_b code3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4in coarse4 coarse4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4ip coarse4 coarse4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse5na coarse5_b code5_buf coarse5_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5nb coarse5_stack1 code4_b coarse5_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5nc coarse5_stack2 code3_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5pa coarse5_b code5_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5pb coarse5_b code4_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5pc coarse5_b code3_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5in coarse5 coarse5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5ip coarse5 coarse5_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse6na coarse6_b code5_buf coarse6_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6nb coarse6_stack1 code4_buf coarse6_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6nc coarse6_stack2 code3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6pa coarse6_b code5_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6pb coarse6_b code4_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6pc coarse6_b code3_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6in coarse6 coarse6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6ip coarse6 coarse6_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse7na coarse7_b code5_buf coarse7_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7nb coarse7_stack1 code4_buf coarse7_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7nc coarse7_stack2 code3_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7pa coarse7_b code5_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7pb coarse7_b code4_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7pc coarse7_b code3_buf vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7in coarse7 coarse7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7ip coarse7 coarse7_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first level, one tap of each group
xtap0n tap0 fine0 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nearly off at these levels, small to keep its junction off the group node
xtap0p tap0 fine0_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the pfet carries the current at 0.55 to 0.9 vddq, lvt because a standard pfet with its body on vddq is near threshold at the low taps at ss and 0 C
xtap1n tap1 fine1 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap1p tap1 fine1_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap2n tap2 fine2 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap2p tap2 fine2_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap3n tap3 fine3 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap3p tap3 fine3_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap4n tap4 fine4 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap4p tap4 fine4_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap5n tap5 fine5 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap5p tap5 fine5_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap6n tap6 fine6 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap6p tap6 fine6_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap7n tap7 fine7 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap7p tap7 fine7_b group0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap8n tap8 fine0 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap8p tap8 fine0_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap9n tap9 fine1 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap9p tap9 fine1_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap10n tap10 fine2 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap10p tap10 fine2_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap11n tap11 fine3 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap11p tap11 fine3_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap12n tap12 fine4 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap12p tap12 fine4_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap13n tap13 fine5 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap13p tap13 fine5_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap14n tap14 fine6 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap14p tap14 fine6_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap15n tap15 fine7 group1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap15p tap15 fine7_b group1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap16n tap16 fine0 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap16p tap16 fine0_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap17n tap17 fine1 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap17p tap17 fine1_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap18n tap18 fine2 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap18p tap18 fine2_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap19n tap19 fine3 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap19p tap19 fine3_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap20n tap20 fine4 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap20p tap20 fine4_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap21n tap21 fine5 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap21p tap21 fine5_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap22n tap22 fine6 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap22p tap22 fine6_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap23n tap23 fine7 group2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap23p tap23 fine7_b group2 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap24n tap24 fine0 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap24p tap24 fine0_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap25n tap25 fine1 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap25p tap25 fine1_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap26n tap26 fine2 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap26p tap26 fine2_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap27n tap27 fine3 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap27p tap27 fine3_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap28n tap28 fine4 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap28p tap28 fine4_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap29n tap29 fine5 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap29p tap29 fine5_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap30n tap30 fine6 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap30p tap30 fine6_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap31n tap31 fine7 group3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap31p tap31 fine7_b group3 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap32n tap32 fine0 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap32p tap32 fine0_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap33n tap33 fine1 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap33p tap33 fine1_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap34n tap34 fine2 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap34p tap34 fine2_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap35n tap35 fine3 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap35p tap35 fine3_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap36n tap36 fine4 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap36p tap36 fine4_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap37n tap37 fine5 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap37p tap37 fine5_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap38n tap38 fine6 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap38p tap38 fine6_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap39n tap39 fine7 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap39p tap39 fine7_b group4 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap40n tap40 fine0 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap40p tap40 fine0_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap41n tap41 fine1 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap41p tap41 fine1_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap42n tap42 fine2 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap42p tap42 fine2_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap43n tap43 fine3 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap43p tap43 fine3_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap44n tap44 fine4 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap44p tap44 fine4_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap45n tap45 fine5 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap45p tap45 fine5_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap46n tap46 fine6 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap46p tap46 fine6_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap47n tap47 fine7 group5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap47p tap47 fine7_b group5 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap48n tap48 fine0 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap48p tap48 fine0_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap49n tap49 fine1 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap49p tap49 fine1_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap50n tap50 fine2 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap50p tap50 fine2_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap51n tap51 fine3 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap51p tap51 fine3_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap52n tap52 fine4 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap52p tap52 fine4_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap53n tap53 fine5 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap53p tap53 fine5_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap54n tap54 fine6 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap54p tap54 fine6_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap55n tap55 fine7 group6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap55p tap55 fine7_b group6 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap56n tap56 fine0 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap56p tap56 fine0_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap57n tap57 fine1 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap57p tap57 fine1_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap58n tap58 fine2 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap58p tap58 fine2_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap59n tap59 fine3 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap59p tap59 fine3_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap60n tap60 fine4 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap60p tap60 fine4_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap61n tap61 fine5 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap61p tap61 fine5_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap62n tap62 fine6 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap62p tap62 fine6_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap63n tap63 fine7 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap63p tap63 fine7_b group7 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second level, one group onto vref
xgroup0n group0 coarse0 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first level
xgroup0p group0 coarse0_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup1n group1 coarse1 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup1p group1 coarse1_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup2n group2 coarse2 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup2p group2 coarse2_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup3n group3 coarse3 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup3p group3 coarse3_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup4n group4 coarse4 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup4p group4 coarse4_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup5n group5 coarse5 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup5p group5 coarse5_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup6n group6 coarse6 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup6p group6 coarse6_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgroup7n group7 coarse7 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup7p group7 coarse7_b vref vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* decoupling
* 1.1 pF in all, which settles a 40 mV step to 1 mV well inside 200 ns at ss
* split 0.8 pF to vddq and 0.3 pF to vss, so fast vddq noise reaches vref near the mid-code ratio, as it reaches the terminated pad
xcapq vref vddq sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcaps vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire loads, the fine selects run past all eight groups
cwire_fine0 fine0 vss 20f
cwire_fine0_b fine0_b vss 20f
cwire_fine1 fine1 vss 20f
cwire_fine1_b fine1_b vss 20f
cwire_fine2 fine2 vss 20f
cwire_fine2_b fine2_b vss 20f
cwire_fine3 fine3 vss 20f
cwire_fine3_b fine3_b vss 20f
cwire_fine4 fine4 vss 20f
cwire_fine4_b fine4_b vss 20f
cwire_fine5 fine5 vss 20f
cwire_fine5_b fine5_b vss 20f
cwire_fine6 fine6 vss 20f
cwire_fine6_b fine6_b vss 20f
cwire_fine7 fine7 vss 20f
cwire_fine7_b fine7_b vss 20f
cwire_group0 group0 vss 8f
cwire_group1 group1 vss 8f
cwire_group2 group2 vss 8f
cwire_group3 group3 vss 8f
cwire_group4 group4 vss 8f
cwire_group5 group5 vss 8f
cwire_group6 group6 vss 8f
cwire_group7 group7 vss 8f
cwire_vref vref vss 15f

.ends rx_vref
