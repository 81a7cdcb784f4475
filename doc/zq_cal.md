# ZQ calibration (zq_cal)

zq_cal holds the replica legs and the comparator with which the training logic calibrates both leg sets of tx_drv against the 240 ohm RZQ on each die. In the pull-up phase (sel_pd low) one tx_leg_pu at pu_code drives the ZQ pad against RZQ, and the comparator compares the pad with half of VDDQ. In the pull-down phase (sel_pd high) a second tx_leg_pu at pu_code and a tx_leg_pd at pd_code divide VDDQ on an inner node, which is compared with the same reference. The replicas are the driver's own leaf cells, so a code means the same leg in zq_cal and in tx_drv. The logic steps the code by one after each comparison and keeps the stronger of the two codes it dithers between in the pull-up phase and the weaker in the pull-down phase.

## Replicas and the pad bus

In tx_drv every leg reaches the pad through one shared m4 strap of about 0.9 ohm, so the driver impedance is the leg resistance over seven plus the strap. Each replica in zq_cal reaches its node through a res_generic_m4 strap of the same width and seven times the length (3 by 420 um, about 6.4 ohm at tt). A replica and its strap are then exactly seven times the driver, and calibrating the replica to 240 ohm sets the driver to 240/7 ohm with the strap included. The pull-up and the pull-down of the inner pair carry one strap each.

The pull-up replica on the ZQ pad is enabled only in the pull-up phase and the inner pair only in the pull-down phase, through the legs' own leg_en inputs. The pu_on_b input of each pull-up replica is tied to vss and the pd_on input of the pull-down replica to vddq.

## Reference and input selection

Half of VDDQ comes from eight identical res_high_po units (8 by 31 um, about 1.3 kohm each), two in series and two of those in parallel for each half, so the head resistance cancels in the ratio. A 2 pF MIM capacitor holds the reference, whose source resistance is about 0.65 kohm. The divider draws about 0.65 mA.

Transmission gates select the ZQ pad or the inner node onto the comparator's signal input, and an equal gate that is always on passes the reference to the other input. The six switch devices are low-threshold (nfet 2/0.15 um, pfet 8/0.35 um), because at half supply standard devices are close to threshold at 1.71 V and 0 °C on the slow corner. Each comparator input carries 1 pF of MIM capacitance, so the kickback of a decision moves both inputs alike. The precharge at the falling edge of zq_clk lifts both inputs by about 40 to 100 mV, and they recover together. After the step from code 31 to 32 the difference between them settles to within 0.5 mV of its final value in 24 ns at ss and 22 ns at ss and 0 °C, well inside the 80 ns low phase of zq_clk.

## Comparator

zq_comparator is a StrongARM latch with a 64/1 um nfet input pair and a cross-coupled 16/1 um nfet and 24/1 um pfet latch, precharged while its clock is low. The devices are large because the offset budget is a few millivolts, while speed hardly matters at one comparison every 100 ns. Each output drives an equal inverter, so both sides see the same load at the start of every decision, and the inverters set a nor2 latch that holds q and q_b while the StrongARM precharges. zq_clk reaches the comparator through two inverters.

q is high when the selected node is above the reference. cmp takes q_b in the pull-up phase and q in the pull-down phase, so cmp is high whenever the leg under calibration is weaker than its target, and the logic then steps the code up. The comparator keeps the same orientation in both phases. An offset of d (as a fraction of VDDQ) then moves the pull-up by a fraction of about 4d, while the pull-down, which meets the same threshold against that pull-up, comes out at 240 ohm whatever d is, apart from the code step and the mismatch of the two pull-up replicas.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| zq | inout | ZQ pad, with io_esd, the pad and the bond wire to RZQ outside the cell |
| pu_code0 to pu_code5 | in | pull-up code of both pull-up replicas, pu_code0 the LSB |
| pd_code0 to pd_code5 | in | pull-down code of the pull-down replica |
| sel_pd | in | low for the pull-up phase, high for the pull-down phase |
| clk | in | zq_clk, a decision at each rising edge |
| vddq, vss | supply | replica and comparator supply, ground |
| cmp | out | high when the leg under calibration is weaker than its target, valid a few ns after the rising edge of clk and held until the next one |

## Timing and supply

zq_clk runs at 10 MHz, high for 20 ns and low for 80 ns (two and eight periods of clk100). The code and sel_pd change on or after its falling edge, so each comparison sees 80 ns of settling. The decision takes a few ns after the rising edge, and the latch holds it through the precharge. cmp is asynchronous to clk100 and is synchronised in the logic.

The calibrated codes hold the driver within 34 ohm ±10% only near the die temperature and VDDQ at which they were found. The logic calibrates only after reset or a restart, so after a change of die temperature or VDDQ a restart must be written to both dies in the same clk100 cycle, which also repeats the strobe and Vref training. Codes found at one end of the 0 to 105 °C range and held at the other, with VDDQ at its low or high limit, can take the pull-down outside ±10% at tt, ss and ff, because the resistor and the transistor of its unit both rise with temperature. The pull-up stays within. This comes from a run outside the repository's testbenches, and no testbench here holds the codes across temperature.

The cell has no enable. One branch of replicas is always on, so the cell draws about 4.5 mA from vddq at tt in either phase (zq_idd_pu_ma and zq_idd_pd_ma), during and after training. This current is not part of the driver and termination energy.

## Results

Every figure below is from the schematic in the zq_cal deck (signoff sim with -j 1, configuration with the zq_cal bench and its post tool zqtable). The codes of the leg_table bench, which picks on one bare leg at 0.5 VDDQ without the strap, are from the tx_drv page.

| Figure | tt | ss | ff |
|---|---|---|---|
| zq_offset_mv | +0.21 | +0.03 | +0.86 |
| zq_pu_code, zq_pd_code | 28, 25 | 44, 54 | 15, 12 |
| leg_table pu_code, pd_code | 26, 23 | 40, 49 | 13, 10 |
| zq_pu_ohm_leg, zq_pd_ohm_leg (ohm) | 232.16, 235.38 | 228.44, 229.58 | 232.09, 233.53 |
| zq_pu_ohm_drv, zq_pd_ohm_drv (ohm) | 34.09, 34.55 | 34.01, 34.18 | 33.86, 34.06 |
| zq_pu_changes, zq_pd_changes, zq_open_changes | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| spare codes, pull-up low and high | 28, 35 | 44, 19 | 15, 48 |
| spare codes, pull-down low and high | 25, 38 | 54, 9 | 12, 51 |
| zq_settle_ns | 17 | 24 | 14 |

zq_settle_ns is read on a 1 ns grid, so the deck's charge tolerance of 0.1 fC, which saves about a quarter of its time points, moved it to 25 at ss and 13 at ff, and zq_offset_mv to +0.06 mV at ss and +0.84 mV at ff (zq_cal bench in the sign-off run of revision 761f359, schematic). The codes, spares and sign changes did not move.
| zq_idd_pu_ma, zq_idd_pd_ma | 4.45, 4.47 | 4.13, 4.17 | 4.82, 4.89 |

The seven-leg figures come out 0.1 to 0.4 ohm below 240/7 because the pull-up keeps its stronger code and the pull-down is trimmed against it. The leg_table codes sit two to five codes lower because they leave out the strap, which puts the driver 0.6 to 1.5 ohm above 240/7 (pu_ohm_drv and pd_ohm_drv on the tx_drv page).

The table is from the cell with the low-threshold switches. Before them, the same runs gave offsets of -0.27, +0.05 and +0.30 mV, the pull-down code 26 at tt and zq_settle_ns of 33, 45 and 22. The fixed-seed mismatch run below (signoff sim --samples 10 at ss, seeds 1 to 10) was made with the earlier standard switches. Eight samples at ss with the low-threshold switches (signoff sim --samples 8) gave zq_offset_mv from -0.80 to +1.89 mV (sigma 0.82 mV), zq_pu_code from 42 to 44, zq_pd_code from 52 to 55 and zq_settle_ns from 22 to 25. Every sample had one sign change in each phase and none with RZQ open. The pull-down spreads more than the pull-up because it carries the mismatch between the two pull-up replicas as well as its own.

| Figure, 10 samples at ss | Lowest | Highest | Sigma |
|---|---|---|---|
| zq_offset_mv | -0.96 | +1.75 | 0.89 |
| zq_pu_code | 42 | 44 | 0.68 |
| zq_pd_code | 52 | 55 | 1.10 |
| zq_pu_ohm_drv (ohm) | 33.97 | 34.22 | 0.08 |
| zq_pd_ohm_drv (ohm) | 33.65 | 34.89 | 0.33 |
| zq_settle_ns | 40 | 52 | 3.5 |

The offset limit of the cell is 5 mV. ff and tt were not run with mismatch.

## Testbench

benches/zq_cal.sp reaches the ZQ pad through a 200 fF pad capacitor, io_esd, a 1 nH bond wire with 0.1 ohm and a 240 ohm board resistor, whose far end is a bench source that stays at 0 V except in the offset ramp. zq_clk comes from a 50 ohm source with 100 ps edges through a kit inverter, and the codes and sel_pd come from 50 ohm sources with 100 ps edges. cmp is loaded by 30 fF of route and a minimum inverter as the synchroniser input. One comparison takes 100 ns: the code changes as zq_clk falls, and zq_clk rises 80 ns later.

The deck runs four transients at the corner:

1. The pull-up phase, with the code stepped from 0 to 63.
2. The same with RZQ open (1 Tohm).
3. A ramp at the picked pull-up code, which moves the pad down through the two pad levels on either side of the trip, 2 mV beyond each, in 20 comparisons. zq_offset_mv is the pad level where the decision first turns weak, less 0.5 VDDQ, taken 1 ns before each edge.
4. The pull-down phase at the picked pull-up code, with the pull-down code stepped from 0 to 63.

Each decision is read 19 ns after its edge. zq_pu_code is the first code that reads strong after one that reads weak, and zq_pd_code the last code that reads weak before one that reads strong, or -1 when a phase has no such change. After the transients, operating points at the picked codes give the replica resistance: the pull-up with the ZQ pad held at 0.5 VDDQ, the pull-down at its own point on the inner node. A leg figure excludes the strap, and a driver figure is the replica with its strap over seven. zq_settle_ns is the time after the step from code 31 to 32 (every finger changes) at which the comparator's input difference last differs from its value 1 ns before the edge by more than 0.5 mV, the worse of the two phases.

| File | Columns or figures |
|---|---|
| zq.dat | code, pu_cmp, pd_cmp, pu_open_cmp: the decision (1 weak, 0 strong) at each code 0 to 63 in the pull-up phase, the pull-down phase and the pull-up phase with RZQ open |
| zq_codes.dat | row, pu_code, pd_code: the deck's own picks |
| printed by the deck | zq_offset_mv, zq_pu_code, zq_pd_code, zq_pu_ohm_leg, zq_pd_ohm_leg, zq_pu_ohm_drv, zq_pd_ohm_drv, zq_settle_ns, zq_idd_pu_ma, zq_idd_pd_ma |
| printed by zqtable | zq_pu_changes, zq_pd_changes, zq_open_changes (sign changes down each column), zq_pu_spare_low, zq_pu_spare_high, zq_pd_spare_low, zq_pd_spare_high |

zqtable (tools/zqtable) reads both files from the run folder, finds the columns by name, applies the same end-code rule to the table and fails when the deck's picks differ from it, or when a file is missing, short or garbled. A model that reads zq.dat can take the comparator as cmp_pu = 1 where v(zq) < 0.5 VDDQ + zq_offset_mv, and cmp_pd = 1 where the inner node > 0.5 VDDQ + zq_offset_mv, because the comparator keeps its orientation in both phases.

The deck costs about 60 CPU seconds a run at a corner and 47 s a mismatch sample on the shared machine, above the 30 s aim for a short bench (design notes of zq_cal, Simulation time).
