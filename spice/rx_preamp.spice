.subckt rx_preamp inp inn ibias vdd vss outp outn

* bias mirror
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide unit, for headroom at the 55 % code
xtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 $ four units, 200 uA
xtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4

* first stage
xin1p mid_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps the tail in saturation at the 55 % code at ss
xin1n mid_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ area sets the offset, near 5 mV sigma
xload1p vdd mid_p vss sky130_fd_pr__res_high_po_0p69 l=3.5 $ 3.5 um long so the gain holds 3 at ss with low resistors, sets the bandwidth
xload1n vdd mid_n vss sky130_fd_pr__res_high_po_0p69 l=3.5

* second stage
xin2p outn mid_p tail2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size, but its input sits near 1.5 V and needs no lvt
xin2n outp mid_n tail2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2p vdd outp vss sky130_fd_pr__res_high_po_0p69 l=3.5
xload2n vdd outn vss sky130_fd_pr__res_high_po_0p69 l=3.5

.ends rx_preamp
