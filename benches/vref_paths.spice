.subckt vref_paths select0 select0_b select36 select36_b select63 select63_b vddq vss vref

* string, as in rx_vref
xr1 vss low1 vss sky130_fd_pr__res_high_po_5p73 l=5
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

* fine lines 0, 4 and 7 in groups 0, 4 and 7
* At codes 0, 36 and 63 the fine and coarse lines of the same number switch together, so one select line drives both.
xtap0n tap0 select0 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap0p tap0 select0_b group0 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap4n tap4 select36 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap4p tap4 select36_b group0 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap7n tap7 select63 group0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap7p tap7 select63_b group0 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap32n tap32 select0 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap32p tap32 select0_b group4 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap36n tap36 select36 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap36p tap36 select36_b group4 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap39n tap39 select63 group4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap39p tap39 select63_b group4 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap56n tap56 select0 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap56p tap56 select0_b group7 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap60n tap60 select36 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap60p tap60 select36_b group7 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap63n tap63 select63 group7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap63p tap63 select63_b group7 vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* coarse switches onto vref
xgroup0n group0 select0 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup0p group0 select0_b vref vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgroup4n group4 select36 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup4p group4 select36_b vref vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgroup7n group7 select63 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgroup7p group7 select63_b vref vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* decoupling and wire loads, as in rx_vref
xcapq vref vddq sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcaps vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
cwire_group0 group0 vss 8f
cwire_group4 group4 vss 8f
cwire_group7 group7 vss 8f
cwire_vref vref vss 15f

.ends vref_paths
