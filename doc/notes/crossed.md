# Crossed corners design notes

## Mode change lost a clock cycle in tx_predrv at ss and 0 °C

At the ss_cold crossing (ss, 1.71 V, 0 °C) the tx_predrv testbench printed no figures, because tx_measure found no output edge within one UI of the first din edge after the change from off to drive. The outputs stayed in off for one more clk800 cycle. The mode pins move about 330 ps before the rising edge of clk800 at the cell, and at this crossing the path from mode0 to the master of the drive flip-flop took longer than that. A copy of the testbench that saves the inner nodes showed mode0 at 5.739 ns, m0b falling at 5.778 ns, drive_d rising at 5.902 ns, fs1 crossing mid-rail at 5.996 ns and clk800b falling at 6.050 ns. fm1 had not flipped when the master closed, so its feedback pulled fs1 back and the mode was taken one cycle late, at 7.32 ns. A turnaround would lose two bits at the start of a burst this way.

The slow step is drive_d rising through the two 0.84 um pfets in series of its nor2, which then charges fs1 through the master pass gate. At 105 °C the same path is fast enough (248 ps from the clock edge to the first mode-caused output edge at ss), because the pfet threshold is lower.

The fix widens the series pfets of the nor2 (xd3, xd4) from 0.84 to 1.68 um and the m0b inverter nfet (xi1) from 0.42 to 0.84 um. The pfets of the odt nand2 (xo3, xo4) go from 0.42 to 0.84 um so that the odt flip-flop keeps the same setup. With the fix on a copy, fm1 flips at 5.964 ns, 86 ps before the master closes, and drive follows at 6.202 ns on the intended edge. Nothing after the flip-flops changes, so the delays from the clock edge and every data figure are those of the unchanged cell.

## Both driver sides on until the first clock edge

The tx_predrv run at ss_cold with the fix above gave predrv_overlap_ps of 1308.5, against 30 ps. The overlap is not a switching overlap. From the start of the run to the first rising edge of clk800 at 1.31 ns, pu_on_b is low and pd_on is high, because the operating point finds the drive flip-flop holding 1 and the odt_b flip-flop holding 0. The decode never sends that pair, but the flip-flops have no reset, so they can start in it. The unchanged cell starts the same way at ss_cold (its run stopped before printing the figure), while at the other corners the operating point lands on a legal state. On silicon the start-up state is random at every corner, so until clk800 runs the driver can join VDDQ to ground through both leg sets, about 26 mA at 1.71 V through the 34 ohm pull-up and the 34 ohm pull-down.

Two ways were weighed. The pull-down nand2 could take odt_b as a third input, but that adds a series device where predrv_delay_ps is already 194.9 at ss_cold against 200. A reset could clear both flip-flops, but it adds a port. The fix does neither. drive is now the nor2 of the two slave nodes (ft1 and gt1), so odt clears drive and the unused pair reads as odt, and both slave pass gates are 1.5 times wider to carry the extra load. The tx_predrv testbench now starts both slaves in that pair with .ic, so the figure checks the start-up state at every corner. The versions tried and their figures are in the tx_predrv design notes (Both sides on from power-up).

With the fix, the testbench gave the figures below (`signoff sim` on the cell as it now stands, schematic). The unchanged cell gave 1245 ps of overlap at tt from the same forced start.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | tt | ss | ff | Budget |
|---|---|---|---|---|---|---|---|---|
| predrv_level_errors (of 78) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| predrv_delay_ps | 195.3 | 157.2 | 195.1 | 117.8 | 154.4 | 195.1 | 117.8 | 200 |
| predrv_overlap_ps | 2.5 | 0 | 0 | 2.7 | 1.4 | 0 | 2.7 | 30 |
| predrv_mode_delay_ps | 405.3 | 309.9 | 404.9 | 247.0 | 315.5 | 404.9 | 247.0 | none |
| predrv_mode_delay_min_ps | 271.8 | 208.5 | 282.0 | 158.8 | 211.5 | 282.0 | 158.8 | above 0 |
| predrv_mode_cut_ps | 89.0 | 63.8 | 91.8 | 72.9 | 57.9 | 91.8 | 72.9 | none |

ss_rc_low repeats ss and ff_rc_high repeats ff, because nothing in the testbench follows the passive corners. The din path is untouched, so predrv_delay_ps moved by 0.6 ps at most. The mode changes arrive later than before (by 14 to 69 ps at ss_cold), and predrv_mode_cut_ps now runs from 58 to 92 ps. The tx_edges testbench with the fixed cell gave the pad edges and energy of the unchanged cell at tt, ss and ff (pad_fall_ps 68.4, 87.4 and 57.8). The lane, the pulse deck and lane_timing, which also hold tx_predrv, were not run with the fix.

Until clk800 runs, each die still kept whatever mode its flip-flops held, so the two dies could both start in drive and fight each other through their own legs. tx_predrv now takes the die's reset, which holds its outputs off while it is low, whatever the flip-flops hold and whether the clock runs (tx_predrv design notes, Two dies in drive from power-up).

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

## ZQ comparator inputs slow to recover at ss and 0 °C

zq_cal, zq_comparator, rx_vref_dqs and rx_duty were first run at the crossings with their shortest testbenches (zq_cal, vref_dqs, duty_offset), unchanged. Every row of the three testbenches was met. zq_cal at ss_cold gave zq_settle_ns of 77, against 45 at ss and the 80 ns low phase of zq_clk. A copy of the testbench that prints the two comparator inputs after the step from code 31 to 32 showed the cause. The precharge lifts refin to 918 mV, and 79 ns later it was still 10 mV above half supply (865 against 855 mV), while sense had settled within 40 ns. The input switches are transmission gates of standard devices at half supply, where at 1.71 V and 0 °C on the slow corner both the nfet and the pfet are close to threshold. The sense switch recovers faster in that step only because the pad sits 70 mV lower, where the nfet has more drive. Near the trip point both inputs sit at half supply, so the residual is common to both and the nominal offset stayed small (0.24 mV), but any mismatch between the two switches turns it into offset.

Two copies were run at ss_cold with the probe testbench. Switches three times wider (6 and 12 um) gave 46 ns. Low-threshold switches (sky130_fd_pr__nfet_01v8_lvt 2/0.15 um, sky130_fd_pr__pfet_01v8_lvt 8/0.35 um) gave 22 ns, with refin within 0.2 mV of half supply at the decision, and are the fix. All six switches change, so the sense and reference paths stay alike.

Eight fixed-seed mismatch samples of the zq_cal testbench at ss_cold (`signoff sim --samples 8`, schematic) show what the slow switches cost. With the standard switches zq_offset_mv ran from -5.32 to +0.35 mV, outside the 5 mV limit of the zq_offset row, and in sample 2 the ramp never changed the decision, so no offset was found. zq_settle_ns was 76 or 77 in every sample, close to the 79 ns that the figure can read at most. With the low-threshold switches the same samples gave offsets from -0.71 to +2.23 mV and zq_settle_ns from 22 to 27, with one sign change in each phase and none with RZQ open in every sample.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | tt | ss | ff | Held to |
|---|---|---|---|---|---|---|---|---|
| zq_offset_mv, standard switches | +0.24 | -0.01 | -0.08 | +0.09 | -0.27 | +0.05 | +0.30 | ±5 mV (zq_offset row) |
| zq_offset_mv, low-threshold switches | +0.13 | -0.01 | -0.10 | +1.12 | +0.21 | +0.03 | +0.86 | ±5 mV (zq_offset row) |
| zq_settle_ns, standard switches | 77 | 22 | 36 | 25 | 33 | 45 | 22 | 80 ns low phase of zq_clk |
| zq_settle_ns, low-threshold switches | 22 | 14 | 17 | 15 | 17 | 24 | 14 | 80 ns low phase of zq_clk |
| zq_pu_code, zq_pd_code, low-threshold switches | 46, 34 | 19, 27 | 34, 41 | 25, 26 | 28, 25 | 44, 54 | 15, 12 | none |
| zq_pu_ohm_drv, zq_pd_ohm_drv (ohm), low-threshold switches | 34.04, 34.04 | 34.13, 34.51 | 33.96, 33.97 | 34.17, 34.42 | 34.09, 34.55 | 34.01, 34.18 | 33.86, 34.06 | none |

zq_pu_changes and zq_pd_changes were 1 and zq_open_changes 0 in every run, with either switch. The figures at tt, ss and ff with the standard switches are those of the zq_cal page before the change. The codes at the crossings did not move with the fix, while at tt the pull-down code went from 26 to 25. At ff and ff_rc_high the nominal offset grew by 0.56 and 1.03 mV, about two steps of the 0.45 mV ramp, which was not looked into further.

## rx_vref_dqs and rx_duty at the crossings

Neither needed a change. rx_vref_dqs carries rx_vref's decoder with the standard 6/0.15 um switch pfets, which were too slow in rx_vref at ss_cold. Its taps lie between 0.70 and 0.88 VDDQ rather than from 0.55 VDDQ, so the switch pfets see 1.2 to 1.5 V of source-to-gate voltage at 1.71 V and are well above threshold even on the slow corner at 0 °C. The vref_dqs testbench settled the 16-code first search step within 1 mV in 253 ns falling and 226 ns rising at ss_cold, slightly faster than at ss (263 and 237 ns), inside the 400 ns that the logic allows a search step with the filters' settling that follows. The figures of both testbenches (`signoff sim`, schematic, cells unchanged):

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Held to |
|---|---|---|---|---|---|
| vref_dqs codes, low_pct, high_pct | 64, 70.000, 88.000 | 64, 70.001, 88.001 | 64, 70.001, 88.001 | 64, 70.000, 88.000 | none |
| vref_dqs step_min_mv | 4.886 | 4.885 | 4.886 | 5.400 | at least 1 (vref_dqs_monotonic row) |
| vref_dqs step_max_mv | 4.886 | 4.886 | 4.886 | 5.400 | at most 6 (vref_dqs_step row) |
| vref_dqs iddq_max_ua | 12.2 | 16.4 | 15.5 | 13.5 | none |
| vref_dqs settle_fall_ns, settle_rise_ns | 253.1, 226.3 | 158.1, 141.5 | 162.3, 145.8 | 251.7, 225.1 | the ladder's share of 400 ns |
| duty_offset cmp_offset_ui | +1.8e-6 | +1.8e-6 | -1.8e-6 | +1.6e-6 | ±0.01 (duty_offset_mm row, over mismatch) |

The nominal comparator offset is the last step of the bisection, 3 uV, at every crossing. Thirty fixed-seed mismatch samples of duty_offset (`signoff sim --samples 30`) gave cmp_offset_ui from -0.0052 to +0.0042 (sigma 0.0019) at ss_cold and from -0.0055 to +0.0042 (sigma 0.0019) at ff_hot, against ±0.01 UI.
