# Crossed corners design notes

## Mode change lost a clock cycle in tx_predrv at ss and 0 °C

At the ss_cold crossing (ss, 1.71 V, 0 °C) the tx_predrv testbench printed no figures, because tx_measure found no output edge within one UI of the first din edge after the change from off to drive. The outputs stayed in off for one more clk800 cycle. The mode pins move about 330 ps before the rising edge of clk800 at the cell, and at this crossing the path from mode0 to the master of the drive flip-flop took longer than that. A copy of the testbench that saves the inner nodes showed mode0 at 5.739 ns, m0b falling at 5.778 ns, drive_d rising at 5.902 ns, fs1 crossing mid-rail at 5.996 ns and clk800b falling at 6.050 ns. fm1 had not flipped when the master closed, so its feedback pulled fs1 back and the mode was taken one cycle late, at 7.32 ns. A turnaround would lose two bits at the start of a burst this way.

The slow step is drive_d rising through the two 0.84 um pfets in series of its nor2, which then charges fs1 through the master pass gate. At 105 °C the same path is fast enough (248 ps from the clock edge to the first mode-caused output edge at ss), because the pfet threshold is lower.

The fix widens the series pfets of the nor2 (xd3, xd4) from 0.84 to 1.68 um and the m0b inverter nfet (xi1) from 0.42 to 0.84 um. The pfets of the odt nand2 (xo3, xo4) go from 0.42 to 0.84 um so that the odt flip-flop keeps the same setup. With the fix on a copy, fm1 flips at 5.964 ns, 86 ps before the master closes, and drive follows at 6.202 ns on the intended edge. Nothing after the flip-flops changes, so the delays from the clock edge and every data figure are those of the unchanged cell.

## Both driver sides on until the first clock edge

The tx_predrv run at ss_cold with the fix above gave predrv_overlap_ps of 1308.5, against 30 ps. The overlap is not a switching overlap. From the start of the run to the first rising edge of clk800 at 1.31 ns, pu_on_b is low and pd_on is high, because the operating point finds the drive flip-flop holding 1 and the odt_b flip-flop holding 0. The decode never sends that pair, but the flip-flops have no reset, so they can start in it. The unchanged cell starts the same way at ss_cold (its run stopped before printing the figure), while at the other corners the operating point lands on a legal state. On silicon the start-up state is random at every corner, so until clk800 runs the driver can join VDDQ to ground through both leg sets, about 26 mA at 1.71 V through the 34 ohm pull-up and the 34 ohm pull-down.

This is not fixed. Two ways are open. The pull-down nand2 can take odt_b as a third input, so that the illegal pair reads as odt, but that adds a series device where predrv_delay_ps is already 194.9 at ss_cold against 200. Alternatively a reset can clear both flip-flops, which adds a port to the cell.

## Serialiser clock-to-out over 150 ps at ss and 0 °C

At ss_cold the tx_ser8 testbench gave 156.9 ps from clk800 to dout against the 150 ps budget, with no bit error. The worst edges are the rising dout edges that follow a falling clk800 edge. The select stage of the last tx_latch_mux turns on its d0 half with the rising edge of clk800b, and the kit inverter that drives clk800b in the testbench rises through its hvt pull-up, which at 0 °C arrives 32 to 50 ps after clk800 falls (50 ps when m falls during the clock edge and couples into clk800b through xm1 and xm7). The rest of the path is 53 ps for m to fall and 54 ps for dout to rise. The falling dout edges after a falling clk800 take 144 ps, since their pull-up starts on clk800 itself but passes through the 5 um pfet pair.

Nine sizings of a copy of tx_latch_mux were tried at ss_cold on a copy of the testbench that also saves clk800b and the select node m. The figures are the worst clk800 to dout delay after a falling clk800 edge, for each direction of dout.

| Copy | Change from the cell | dout rising (ps) | dout falling (ps) |
|---|---|---|---|
| cell | none | 156.9 | 144.0 |
| 1 | output inverter 4/8 um | 156.9 | 152.4 |
| 2 | as 1, all four select nfets 4 um | 147.4 | 163.4 |
| 3 | all four select pfets 6.5 um | 168.4 | 124.7 |
| 4 | as 3, clocked pfets hvt | 165.3 | 150.2 |
| 5 | as 3, all four select nfets 3.5 um | 162.6 | 129.1 |
| 6 | xm1 and xm7 on a local inverter of clkb | 151.7 | 216.0 (after a rising clk800) |
| 7 | as 2 and 3 together | 157.5 | 138.9 |
| 8 | xm1 and xm2 4 um | 148.3 | 149.8 |
| 9 | as 8, xm5 and xm6 2.5 um, xm7 and xm8 4 um | 142.4 | 145.6 |

Every device added to m slows both of its edges, and every width added to xm7 also loads clk800b and fights the falling m for longer, since xm7 lets go only near the top of the slow clk800b edge while xm1 is already on. The d1 half of the select stage starts on the early edge at this transition and has about 40 ps to spare on the other transition, so the fix moves width from the d1 half to the d0 half. xm1 and xm2 go from 3 to 4 um, xm5 and xm6 from 3 to 2.5 um, and xm7 and xm8 from 5 to 4 um. The dout edges after a rising clk800, which now use the smaller d1 half, slow from 108 to 134 ps at ss_cold. The halves are no longer mirror images, so the strobe mux, which uses the same cell, sees its rising and falling edges move by different amounts, and the same is true of DQ.

## Vref settling at ss and 0 °C

At ss_cold the vref_settle testbench took 200.2 ns for the rising and 246.9 ns for the falling 40 mV step to settle within 1 mV, against 200 ns. At ss and 105 °C it takes 136 ns. The decoder switches are pfets with their bodies on vddq, passing taps near 0.55 VDDQ (0.94 V at 1.71 V). Their source-to-gate voltage is about 0.94 V and the body effect of 0.77 V raises their threshold, so at 0 °C on the slow corner they run near threshold and each of the two in series has several times its 2.6 kohm at tt. The nfets beside them are off at these levels.

Two copies were tried at ss_cold. Doubling the switch pfets to 12 um gave 160.8 and 181.5 ns. Low-threshold pfets (sky130_fd_pr__pfet_01v8_lvt, 8/0.35 um, the shortest this device allows) gave 121.1 and 116.2 ns, and are the fix. All 72 switch pfets of both levels change from pfet_01v8 6/0.15 um to pfet_01v8_lvt 8/0.35 um, with junction areas for 8 um.

## Pre-amplifier gain at ss with low resistors

At ss_rc_low (ss, 1.71 V, 105 °C, low resistors and capacitors) rx_preamp_ac gave a gain of 2.95 against the budget of 3. The gain of the two stages goes with the square of the load resistance, and the low resistor corner takes the res_high_po loads down while the slow transistors give the least transconductance. At ff_hot the gain was 3.42. The bandwidth at ss_rc_low was 2.22 GHz, far above 1.2 GHz, so there is room for larger loads. The fix lengthens all four loads (xload1p, xload1n, xload2p, xload2n) from 3 to 3.5 um at 0.69 um width. With it the gain is 3.68 at ss_rc_low and 4.26 at ff_hot, and the lowest bandwidth over the seven corners is 1.36 GHz (ss and ff_rc_high).

## Strobe duty error at ss with low resistors

The same crossing gave a strobe_duty_error_ui of 0.054 in rx_path against 0.05, with every bit received. The duty error comes from the residual difference between the rising and falling pad edges in the pre-amplifier. At ss_rc_low the 16 fF MIM tail feed that pulls the falling edge along is at its low corner while the gain is at its lowest, which is the likely cause, although no run separated the two. With the longer loads of the gain fix the same testbench gave 0.0492 UI, which meets the budget with little margin.
