# tx_drv

## Multiplier lost through the fixed-width resistor wrapper

The first unit array used sky130_fd_pr__res_high_po_0p35 with m=51 for the main branch. A probe deck at tt gave the same current for m=4 as for m=1, while m=4 on sky130_fd_pr__nfet_01v8 gave four times the current. The _0p35 wrapper passes its own mult parameter to the inner resistor, where it only scales the mismatch term, so the instance multiplier is lost. The legs call sky130_fd_pr__res_high_po directly with w=0.35, where the same probe gave exactly a quarter of the resistance for m=4.

## Shared series resistor cannot reach the trim span

A leg with one poly resistor in series with the whole transistor array compresses the top of the trim. With binary fingers adding equal conductance steps, a step of 2 % at code 0 gives a span of 1 + 1.26/(1 + 1.26 x), where x is the resistor conductance ratio at code 0, so the 2.2 to 1 span is reached only with a resistor of under 4 % of the leg. Each branch therefore carries its own resistor, and every branch is a count of identical resistor and transistor units, which makes the leg conductance exactly proportional to 51 + code.

## Pull-down spread with a short channel

Units with a 0.5 um pull-down channel and 8 um of poly measured 22.8 kohm at ss and 12.8 kohm at ff (a unit probe deck at 0.5 VDDQ), a spread of 1.78, which left about 8 % of margin to the spare codes at each end. Lengthening the poly to 11 um and shortening the channel to 0.45 um took the spread to 1.65, and the leg_table bench picks pull-down codes 10, 23 and 49 at ff, tt and ss.

## Slow operating points with the driver in the deck

The leg_table bench first took about 11 minutes at tt, about 9 s for each operating point, because both seven-leg drivers are in the circuit while the single legs are swept. With `.option klu` an operating point takes under 1 s (0.6 s and 26 iterations at tt), and the whole bench about 2 minutes. The deck has no noise analysis, where KLU is known to fail.

## Edge balance

With fanout-3 nand2 gates on the pull-down side (0.04 um p and 0.05 um n a unit) and a 0.2 um a unit final inverter pfet, the tx_edges bench at tt gave a 56 ps falling and 86 ps rising pad edge and 150 fF at pd_on. Halving the nand2 slowed the pull-down release and the rising edge went to 131 ps, because the rising pad edge waits for the pull-down to let go. With the nand2 pfet back at 0.03 to 0.04 um a unit, the rising edge stayed between 44 and 51 ps while the final inverter nfet went from 0.15 to 0.06 um a unit. Once the pull-down has let go, the pad rises through the pull-up and the termination in parallel (about 17 ohm) into about 1.6 pF (the idle driver, io_esd and the 200 fF pad), which alone gives about 38 ps from 20 to 80 %. A rising edge above 60 ps would need a release slow enough to add crowbar current, so the final sizes leave it near 50 ps at tt. The falling edge is set by the final inverter pfet, cut from 0.2 to 0.12 um a unit, which gives about 70 ps.

## Calibration legs in the energy figure

The first tx_edges run gave 19.1 pJ/bit at tt, because the calibration pull-up leg held at 0.5 VDDQ drew 3.75 mA (about 4.2 pJ/bit over the pattern) from the same vddq source as the driver. The calibration legs now have their own supply source, and the next run gave 15.2 pJ/bit.

## ESD capacitance at ss

io_esd first had 40 um² diodes (two 10 um by 2 um stripes each). The pad_cap bench gave 68.8 fF at tt and 58.1 fF at ff but 84.3 fF at ss, where the junction capacitance is high, against the 80 fF allowed. The stripes were narrowed to 1.7 um (34 um² a diode), and the same bench gave 72.6 fF at ss and 59.3 fF at tt.

## Simulation cost of the leg gating

Each leg first made its finger enables with a static nand2 and inverter per code bit and fed them to a nand2 with the leg input, which took 73 MOSFET instances in a pull-up leg and 85 in a pull-down leg, 1106 in tx_drv and about 4400 in the lane with its four drivers. Those static gates dominated the transistor lane's run time, because ngspice evaluates every MOSFET at every Newton iteration, whether it switches or not. The final gates now take leg_en and the code bit directly (a nand3 on every finger, a nand2 on the main branch), and the stacks of a leg share one leg_en footer, which leaves 43 and 55 instances a leg and 686 in tx_drv.

With the code nfets twice as wide as the signal nfet in both legs and the footers at the matching sum, the tx_edges bench at tt gave a 57.7 ps rising pad edge, against 55.6 ps from the same bench and pre-driver with the old legs. Code nfets three times as wide in the pull-up made it 58.4 ps, so a pull-up that turns on early stretches the edge. The pull-up code nfets are now as wide as its signal nfets, with the footer at their sum, and the pull-down keeps the doubled code nfets. This gave the figures below. The rising edge at ss is 2.4 ps slower, toward the 60 to 100 ps aim. The leg_table bench gave the same codes and leg resistances at all three corners (pu 26, pd 23 at tt), and pad_cap at tt gave the same 1294 fF for the idle driver. A probe deck at tt with leg_en low, every code bit high and both inputs asserted let 1.4 nA (pull-up) and 0.1 nA (pull-down) through the legs at 0.5 VDDQ.

| tx_edges | tt, old | tt, new | ss, old | ss, new | ff, old | ff, new |
|---|---|---|---|---|---|---|
| pad_fall_ps | 69.1 | 68.5 | 86.9 | 87.4 | 58.2 | 57.8 |
| pad_rise_ps | 55.6 | 56.4 | 63.7 | 66.1 | 50.3 | 50.3 |
| energy_pj_per_bit | 14.6 | 14.8 | 12.8 | 13.0 | 16.5 | 16.6 |
| cin_pu_on_b_ff | 58.3 | 58.4 | 58.0 | 58.1 | 60.0 | 60.0 |
| cin_pd_on_ff | 122.7 | 122.9 | 121.7 | 121.8 | 119.1 | 119.5 |
| CPU time of the run (s) | 126 | 68 | 236 | 123 | 137 | 96 |

The CPU times are the user time of the whole signoff run on a shared machine, so they carry some tens of percent of scatter (the two earlier sizings, with the same device count, took 84 and 71 s at tt).

## ESD diodes stalled the lane transient

The first whole-lane transient stopped within a picosecond of its start with "timestep too small", while every block bench ran. Replacing io_esd by a 60 fF capacitor made the same deck run cleanly (26 timepoints, 50 iterations for 0.3 ns at tt), which located the fault in the pad diodes. The plain junction models (diode_pw2nd_05v5, diode_pd2nw_05v5) carry an internal series resistance of a few ohms per square micron scaled by area, which at 34 um2 leaves a stiff internal node on every pad. io_esd now uses the kit's ESD models (diode_pw2nd_05v5_esd, diode_pd2nw_05v5_esd), which put a 1.1 ohm series resistor outside an ideal-contact junction. The drawn area was reduced to 22 um2 because these models scale it by 1.54. pad_cap gives 58.8 fF at tt and 72.0 fF at ss for the pair, within the 80 fF budget.
