# Receiver

The DQ receiver (rx_frontend) and the strobe receiver (rx_strobe) are built from the same chain, so that the delays from the DQ and DQS pads to the slicers track over corners. Each pad is compared with its own Vref in rx_preamp, rx_level turns the differential output into complementary rail-to-rail signals, and two rx_clkbuf stages drive the heavy nets. In rx_strobe those nets are clk_e and clk_o, each loaded by eight slicers and the clock wire across the eight slices. In rx_frontend the same buffers drive the slicer data inputs, and each data net carries a dummy load equal to the seven other slicers and the wire. One more rx_clkbuf ahead of each data buffer delays the data by about the slicer's aperture. Two StrongARM slicers with NAND SR latches then sample the data, slicer_e on clk_e and slicer_o on clk_o.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| rx_preamp | inp inn ibias vdd vss outp outn | two differential stages with res_high_po loads, 200 uA each, tails mirrored from ibias |
| rx_level | inp inn ibias vdd vss outp outn | two NMOS-input comparators with swapped inputs, 100 uA each, each with a push-pull gain stage and an output inverter |
| rx_clkbuf | in vdd vss out | two inverters, the last one 8/24 um |
| rx_clkload | clk vdd vss | the gate load that one slicer puts on its clock |
| rx_slicer | inp inn clk vdd vss outp outn | StrongARM latch with low-threshold nfets, precharged while clk is low |
| rx_srlatch | s_b r_b vdd vss q qb | NAND SR latch with low-threshold nfets, s_b from slicer outn and r_b from slicer outp |
| rx_frontend | pad vref clk_e clk_o ibias vdd vss q_e q_o | rx_preamp, rx_level, four rx_clkbuf, dummy loads, two slicers and two SR latches |
| rx_strobe | dqs_pad vref ibias vdd vss clk_e clk_o | rx_preamp, rx_level and two rx_clkbuf |

The ibias port of rx_preamp is the diode of the bias mirror, so the bias current flows into it. The ibias port of rx_level is a gate connection to the same net and takes no current. q is high when the pad was above Vref at the rising edge of the slicer's clock. clk_e rises after a rising DQS edge and clk_o after a falling one.

## Bias and supply

Each of rx_frontend and rx_strobe takes 50 uA at ibias, sunk by an NMOS diode near 0.76 V. The testbenches supply it from the block's own vdd through a current source with 1 Mohm in parallel, so it is counted in the block's current. The static current of the chain is 850 uA, and the rest is switching current in the buffers and slicers.

## Pre-amplifier

Both stages have the same sizes and currents. The first-stage pair uses low-threshold devices, because with Vref at 55 % of VDDQ at ss a standard pair leaves the tail mirror in triode. The second stage sees its input near 1.5 V and uses standard devices. The pair devices are 10/0.3 um, and the first stage sets most of the input-referred offset (about 5 mV sigma).

When the pad is above Vref, the first-stage tail follows the pad, and on a falling pad the tail current alone slews it back, so falling edges reach the outputs later than rising ones. A 16 fF MIM capacitor from the pad to that tail once pulled it down with the pad, but it bought under 2 ps of that skew for 12 fF at the pad, and the drawn front end could not carry it within the 30 fF input budget, so it is gone.

## Comparator

rx_level makes the data decision, and the StrongARM slicers only retime its rail-to-rail outputs. Each of its two comparators is an NMOS pair with a 6/0.15 um pfet mirror, whose 0.83 V of Vsg leaves the pair more than 150 mV over vdsat at every corner. The mirror output drives a push-pull stage: a copy of the mirror pfet pushes, and an nfet that carries a copy of the diode side's current pulls. At balance both carry half the tail current, so the stage trips where its pair balances at every corner, and either side swings the node with up to the whole tail current. An output inverter follows. The comparator for outp takes its inputs swapped, so both outputs switch through the same kind of stage, and the data crossing of a rising pad is made of the same transitions as that of a falling one.

The pad-referred threshold, the dead band and the input pairs' headroom come from the threshold bench, which ramps the pad slowly through the whole rx_frontend about Vref at codes 0, 36 and 63 in both directions, with the slicer clocks low. Both slicers take data_p and data_n, which swing rail to rail within microvolts of the pad outside rx_level's dead band, so their quasi-static decision is the crossing of the data pair. The bench's skew deck drives the front end from die A's driver through the channel.

## Matching and sampling

The data path and the strobe path are the same circuits with the same loads up to the slicer pins, except for one aperture buffer in the data path. Both receivers are drawn from one layout of the chain (section Layout), so their wiring matches too. The clock wire across eight slices is estimated at 150 fF per phase and sits in the testbench, while rx_frontend carries a 150 fF MIM copy of it on each data net. The slicer decides where data_p and data_n cross, and the clocks are timed at mid-rail. A difference between the high and low time of both clocks cannot be trained out by the strobe threshold, because rx_duty compares clk_e with clk_o.

With rail-to-rail inputs the StrongARM decides well after its clock crosses mid-rail, because its integration phase lasts until one side has discharged. benches/rx_aperture.sp finds this aperture at 58 ps at tt, 85 ps at ss and 48 ps at ff. An extra rx_clkbuf between rx_level and each data buffer delays the data by about the same amount, and because it is the same cell, rx_level still drives exactly one rx_clkbuf input, as in rx_strobe. strobe_skew_ps therefore reads positive by design. The sampling instant, taken as the clock edge plus the aperture, then lies 11 to 33 ps ahead of the centre of the data eye at the slicer inputs for both slicers at every corner, where without the extra buffer it lay 53 to 91 ps late.

The DQS pad crosses 0.5 UI after the DQ pad, and the paths carry this offset to the slicers, so each slicer decides near the middle of the data eye at its inputs. With the testbench waveforms the nearest data crossing is at least 270 ps from every sampling instant. A data change after the decision cannot flip a regenerated StrongARM, and the SR latch holds q while the slicer precharges.

## Layout

rx_frontend and rx_strobe are drawn in Magic by layout/rx_frontend.tcl and layout/rx_strobe.tcl, which place the kit's device generators and wire them by coordinates. Both source layout/receiver.tcl, which holds the drawing helpers and the amplifier chain, so the strobe's pre-amplifier and rx_level are the same drawing as the data path's and carry the same wiring. `make layout` writes build/gds/rx_frontend.gds and build/gds/rx_strobe.gds, and `make layout_plot` renders doc/plots/layout.png from the first (the committed plot is of revision 532d266). Both cells are flat, so their extracted netlists hold no rx_preamp or rx_level subcircuit and the schematics stay in use for everything else.

Every transistor is a single-finger generator unit in its own li guard ring, p-tap for nfets and n-tap in nwell for pfets. Units of one width in a row share their ring sides, and each row's supply rail runs in li, contacts and m1 along its bottom ring side. m1 carries the device terminals, the rails and the gate stubs, m2 the horizontal tracks, m3 the vertical spines, and m4 only the MIM top plates. The left edge holds the m3 supply spines and a corridor of m3 spines for the nets that pass between sections (ibias, preamp_p/n, level_p/n, data_p/n). Ports are labelled on m3, pad (dqs_pad in rx_strobe), vref, ibias, vss and vdd at the bottom edge and the clocks and q outputs at the top edge.

| Section, from the pad end | Contents | Matching |
|---|---|---|
| pre-amplifier | bias mirror row (dummy, T1 T2 T1 T2 R T2 T1 T2 T1, dummy), both input pairs as A B B A of 5 um units between dummies, the four load resistors | pad and Vref rise as an equal pair of m3 spines, and each pair's two tracks span the same range |
| rx_level | tail row (dummy, A B B A, dummy), the nfet row and the pfet row, comparator b the mirror image of comparator a | each pair drain sits under its pfet drain, and both output inverters sit at the axis |
| data buffers (rx_frontend) | both chains mirrored about an axis, seven dummy loads of one 4 um nfet and four 0.5 um pfets on each data net, one 8.6 um MIM on each | data_p and data_n within 0.02 fF of each other |
| slicers (rx_frontend) | slicer_e and its SR latch, slicer_o and its latch as their mirror image | both data routes 28.47 um from pin to gate |
| clock buffers (rx_strobe) | the clk_e buffer below the clk_o buffer, drawn alike | |

| Figure | rx_frontend | rx_strobe |
|---|---|---|
| area (um2) | 5117 | 2848 |
| extracted wiring capacitance (fF) | 501 | 240 |
| pad capacitance at 800 MHz, pad at Vref, worst of three Vref codes (fF) | 20.2, 19.9 and 20.3 at tt, ss and ff | |

The figures come from the sign-off runs of revisions 532d266 and 2625481, which draw the same GDS: signoff's own extraction (capacitance only) in signoff/rx_frontend.toml, and its fe_pad_cap bench on the extracted front end. DRC (the kit's KLayout deck and Magic's full rules) and netgen LVS pass for both cells. Antenna and density rules are not run. The schematic loses its estimated wire loads, because LVS refuses ideal elements, and the layouts carry the wiring instead.

## Results

The figures below are from `signoff sim` runs of the schematics with estimated wire loads, made before the receivers were drawn, benches/blocks.toml for the block testbenches and signoff/tayra.toml for resolve. The drawn receivers' figures are in the section Layout and in the README's results. benches/rx_path.sp compares 46 bits, which shows function but no error rate.

| Figure | tt | ss | ff | Testbench |
|---|---|---|---|---|
| preamp_gain (worst over Vref) | 6.58 | 6.32 | 5.82 | benches/rx_preamp_ac.sp |
| preamp_bw_ghz (worst over Vref) | 1.62 | 1.37 | 1.91 | benches/rx_preamp_ac.sp |
| preamp_cin_ff | 26.1 | 27.6 | 24.6 | benches/rx_preamp_ac.sp |
| preamp_cin_ff, largest of 30 mismatch samples | 27.0 | 28.4 | not run | benches/rx_preamp_ac.sp |
| preamp_offset_mv, sigma of 30 samples | 4.90 | 5.02 | not run | benches/rx_preamp_ac.sp |
| threshold_mv | -0.07 | 0.04 | 0.25 | threshold bench |
| threshold_mv, 30 mismatch samples | not run | -13.6 to 12.2, sigma 7.5 | not run | threshold bench |
| dead_band_mv | 0.14 | 0.18 | 0.49 | threshold bench |
| dead_band_mv, 30 mismatch samples | not run | 0.5 to 10.7 | not run | threshold bench |
| headroom_mv (smallest input pair over vdsat) | 161 | 208 | 156 | threshold bench |
| headroom_mv, smallest of 30 mismatch samples | not run | 162 | not run | threshold bench |
| skew_ps (rise less fall, far-pad edges) | -16.2 | -28.8 | -19.8 | threshold bench |
| rx_errors over 46 bits | 0 | 0 | 0 | benches/rx_path.sp |
| strobe_skew_ps | +88.2 | +120.3 | +63.9 | benches/rx_path.sp |
| path_delay_ps | 449.9 | 523.1 | 383.5 | benches/rx_path.sp |
| slicer_aperture_ps | 57.7 | 85.2 | 47.6 | benches/rx_aperture.sp |
| strobe_duty_error_ui | 0.030 | 0.028 | 0.027 | benches/rx_path.sp |
| rx_current_ma | 1.42 | 1.40 | 1.46 | benches/rx_path.sp |
| strobe_current_ma | 1.74 | 1.69 | 1.83 | benches/rx_path.sp |
| smallest pad step decided, held 700 ps ahead (before the drawn front end) | 10 mV (151 ps) | 20 mV (241 ps) | 5 mV (109 ps) | benches/slicer.sp |
| t_resolve_ps, levels held two UI, at the slicer inputs 250 ps before the clock | 144.3 | 201.2 | 108.2 | benches/resolve.sp |
| wrong_decisions (of 12) | 0 | 0 | 0 | benches/resolve.sp |
| t_resolve_ps, worst of 30 mismatch samples | not run | 220.5 | not run | benches/resolve.sp |
| wrong_decisions over 30 mismatch samples | not run | 0 | not run | benches/resolve.sp |

The threshold, resolve and rx_path figures are from runs after the push-pull stage entered rx_level. The pre-amplifier figures are from runs before it, because rx_preamp did not change. The skew misses its 10 ps budget (doc/notes/rx.md).

Every resolve figure holds only for levels placed as benches/resolve.sp places them. A ±40 mV level in one-UI bits, centre-aligned with the strobe at the pads, fails the 250 ps at ss, because the amplifier chain carries a small step to the data pair later than the full-swing strobe edge to the clocks, so the level reaches the slicer inputs at the clock. This was found on the extracted front end with the extracted rx_strobe making both clocks, in a run outside the repository's testbenches, and no testbench here runs the case. The lane never meets so small a level, because its far-pad eye at ss is 461.5 mV high (README results).

### Bias spread

The resolve and threshold decks at 0.8 and 1.2 times the 50 uA bias at ss and ff (`make bias`, signoff sim, schematic):

| Figure | ss, 40 uA | ss, 50 uA | ss, 60 uA | ff, 40 uA | ff, 50 uA | ff, 60 uA |
|---|---|---|---|---|---|---|
| t_resolve_ps | 206.7 | 201.2 | 199.5 | 108.1 | 108.2 | 107.9 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| threshold_mv | 0.10 | 0.04 | 0.15 | -0.52 | 0.25 | -0.09 |
| dead_band_mv | 0.20 | 0.18 | 0.28 | 1.01 | 0.49 | 0.17 |
| headroom_mv | 166 | 208 | 242 | 133 | 156 | 179 |
| preamp_gain | 4.94 | 6.30 | 7.51 | 4.49 | 5.77 | 6.99 |
| skew_ps | -33.6 | -28.8 | -25.5 | -20.2 | -19.8 | -17.1 |

Every resolve and dead band figure stays within its row over the bias range. The pre-amplifier's gain falls to 4.5 at 40 uA at ff, above the plan's 3. A lower bias widens the skew.

At 1.6 Gb/s and 1.8 V, rx_current_ma gives 1.4 pJ/bit at tt, and an eighth of rx_strobe gives 0.22 pJ/bit. The strobe current does not include the seven other slices on each phase, which draw their evaluation current from their own supplies.

The duty error comes mostly from the residual difference between rising and falling pad edges in the front end (20 to 30 ps between clk_e and clk_o). clk_o carries it in full, while the data crossing carries half of it, so slicer_o samples about 20 ps later in the eye than slicer_e. The MIM dummy wire also follows the capacitance corner while the testbench wire is a fixed 150 fF, which moves the data by about 5 ps against the clocks at ss and ff.

strobe_duty_error_ui compares clk_e with clk_o and cannot see a stretch common to both clocks, and the symmetric bench strobe of benches/rx_path.sp is not the far-pad strobe. The common part was therefore measured on the far-pad strobe that the duty testbench records from the live chain, replayed through 18 ohm into rx_strobe with the eight-slice load and an ideal reference at the trained tap (own run with a deck outside the repository, schematic). The mean high time of clk_e and clk_o less 625 ps is +13.7 ps at ss (code 47), -1.4 ps at tt (code 40) and -15.3 ps at ff (code 34), so each clock's duty error from this source alone is at most 0.025 UI. The threshold moves clk_e and clk_o in opposite directions and trains out the rest. Whole lanes at ff and ss on a copy of benches/lane.sp without device bypass, whose operating point puts both references in place, gave a strobe_duty_error_ui of 0.026 and 0.027 UI on the trained codes (own runs, schematic, 256 bits).

## Testbenches

| Testbench | Figures |
|---|---|
| benches/rx_preamp_ac.sp | preamp_gain and preamp_bw_ghz (the worst over Vref at 55, 75.5 and 90 % of VDDQ), preamp_cin_ff at 800 MHz, preamp_offset_mv |
| benches/rx_path.sp | rx_errors over rx_bits, strobe_skew_ps, strobe_duty_error_ui, rx_current_ma, strobe_current_ma, path_delay_ps |
| benches/resolve.sp | t_resolve_ps, wrong_decisions |
| benches/vref_paths.sp | reference_error_uv, resistance_error_pct, impedance_error_pct of the ladder copy in benches/resolve.sp against rx_vref |
| benches/rx_aperture.sp | slicer_aperture_ps, the data crossing against the clock at mid-rail at which the decision flips |
| benches/threshold.sh (threshold.sp, skew.sp) | threshold_mv, centre_mv, dead_band_mv, headroom_mv, preamp_first_gain, preamp_gain, the input devices' sigma, and skew_ps at the corners |

benches/rx_path.sp drives the DQ pad with 48 PRBS7 bits (80 ps edges) and the DQS pad with an 800 MHz square wave 0.5 UI later, both from VDDQ down to 0.51 VDDQ. Both Vref inputs are ideal sources at 75.5 % of VDDQ, which keeps the run near one minute. The seven other slices on each phase are rx_slicer and rx_srlatch instances with their data inputs tied to the rails. The first two bits are not compared. strobe_skew_ps is the mean of the rising and falling data delays (pad crossing to the data_p and data_n crossing) less the delay from the DQS pad to clk_e or clk_o at mid-rail, whichever differs more. strobe_duty_error_ui compares the interval from clk_e to clk_o with one UI.

benches/resolve.sp drives the pad through 34 ohm at Vref +40 mV and steps it to -40 mV and back every 1.25 ns, so the second rising edge of each slicer clock decides -40 mV and the third +40 mV, and each of these decisions differs from the one before. A short transient at code 0 first measures the pad-to-slicer delay, and the first step is then placed so that the data pair crosses 250 ps ahead of clk_e's second rising edge. The forwarded strobe gives the data this lead only when the pad swings fully, as the lane's data does. Both SR latches start holding a one, as after the idle line, so the first timed decision of each slicer follows a settled one. The clocks come through 50 ohm with 50 ps edges, a small inverter and a copy of rx_clkbuf, and carry the seven other slices' clock gates and 150 fF of wire. The copies are drawn in the testbench from kit devices, so that rx_frontend is the testbench's only cell and signoff judges its resolve rows on the drawn front end alone. t_resolve_ps is the worst of the 12 timed decisions (two slicers, two signs, codes 0, 36 and 63), from the clock at VDD/2 to q at VDD/2. A decision that does not move q the right way within 600 ps counts in wrong_decisions and as 1000 ps. Its measure q_edge then finds no crossing, so the testbench entry lists q_edge in may_fail.

Vref comes from a copy of the rx_vref string with the switches of fine and coarse lines 0, 4 and 7 (benches/vref_paths.spice), whose select lines are driven by testbench levels because the decoder is static at each code. The copy keeps 24 of the 296 transistors of rx_vref. benches/vref_paths.sp compares it with rx_vref at the three codes. The tap voltage agrees within 11 uV and the source resistance within 0.003 % at every corner, and the impedance above 200 MHz within 7 %. Between 1 and 200 MHz the copy reads up to 17 % high, because the junctions of the omitted switches along the string are missing. That band hardly acts within a 4.6 ns transient, and with the whole switch matrix in the copy the ss figure moved by 0.2 ps.

Before the step was placed from the measured delay, the testbench's clocks sat at fixed times, and the drawn front end's data crossed after clk_e's edge at ss, which counted every clk_e decision as wrong (doc/notes/rx.md).

A run of benches/resolve.sp costs 8 CPU seconds at ss, 10 at tt and 12 at ff in ngspice (1,500 to 1,900 time points over the three 4.6 ns transients), and about 11 CPU seconds a sample in the 30-sample run at ss, signoff's own work included.
