# Receiver design notes

## Tail mirrors carried a quarter of their current

The first operating point of rx_preamp showed both load resistors dropping only 60 mV, so each tail carried 50 uA instead of 200 uA. The kit's device wrappers use `mult` only to scale mismatch and pass no multiplier to the model. Every mirror that relies on a multiplier now carries `m` beside `mult`. The run that showed it was an operating point of benches/rx_preamp_ac.sp at tt.

## Standard-threshold input pair at the 55 % code

With the first stage on sky130_fd_pr__nfet_01v8, the tail node sat at 0.14 V at ss with Vref at 55 % of VDDQ, and the tail mirror was in triode. The first-stage pair is now sky130_fd_pr__nfet_01v8_lvt, which holds the tail near 0.4 V there. The second stage sees about 1.5 V at its inputs and keeps standard devices. The run was a DC operating point of rx_preamp at ss with vref at 0.94 V.

## Falling pad edges lagged rising ones

In the first benches/rx_path.sp run at tt the strobe duty error was 0.063 UI, above the 0.05 UI limit, and clk_o came 39 ps later after a falling DQS edge than clk_e after a rising one. When the pad is above Vref, the first-stage tail follows the pad, so after a falling edge the tail current alone has to slew the tail down by the pad swing above Vref before the Vref-side device conducts. A MIM capacitor from the pad to the first-stage tail now pulls the tail down with the pad. With 20 fF the duty error became 0.028 UI at tt, and with the final 16 fF (see the offset note below) it is 0.036 UI at tt, 0.030 UI at ss and 0.037 UI at ff. More tail current would also cure it, but 300 uA in the first stage only removed 6 ps.

## Data crossed ahead of the clocks

With equal loads, data_p rose at exactly the time that clk_e rose, but data_p and data_n crossed 30 to 50 ps earlier, because the falling edges of rx_level and rx_clkbuf were faster than the rising ones. The slicer decides at the crossing, so the clocks arrived late in the data eye (strobe_skew_ps was -47 ps at tt). The output inverters of rx_level and both stages of rx_clkbuf now have a PMOS three times the NMOS, and weak cross-coupled inverters between the rx_level outputs pull the two edges together. The skew became -16 ps at tt, +12 ps at ss and -28 ps at ff.

## Slow falling q at ss

The first benches/resolve.sp run at ss gave 234 ps, close to the 250 ps limit. The falling q of a NAND SR latch waits for qb to rise first, and that path took two slow gate delays into the 10 fF load. The q-side NMOS stack and the qb-side PMOS were widened, and the regeneration NMOS of rx_slicer doubled. The same testbench then gave 190 ps at ss.

## Offset sigma at the limit

A 30-sample mismatch run of benches/rx_preamp_ac.sp at tt gave an input-referred offset sigma of 5.91 mV with 8/0.25 um first-stage devices, too close to the 6 mV limit. Both stages now use 10/0.3 um devices, which gave 4.95 mV at tt and 5.10 mV at ss in the same run. To hold the pad capacitance under 30 fF, the tail capacitor was reduced from 20 to 16 fF.

## Sampling late in the eye

With the data and clock paths matched, benches/rx_aperture.sp showed that rx_slicer decides 58 ps (tt), 85 ps (ss) and 48 ps (ff) after its clock crosses mid-rail, because with rail-to-rail inputs its integration phase lasts until one side has discharged. The slicers therefore sampled 53 to 91 ps late in the data eye. Widening the tail and input devices shortened the aperture by only about 10 ps. An extra rx_clkbuf now delays the data in rx_frontend, which moved the sampling instant to within 26 ps of the eye centre in benches/rx_path.sp at tt, ss and ff, at a cost of 0.1 mA.

## Strobe duty error in the lane

In the lane, with the strobe's rx_vref on the DQ code (75.7 % of VDDQ at tt), clk_e was high for 695 ps and low for 555 ps, a duty error of 0.11 UI for clk_e and 0.17 UI for clk_o against the 0.05 UI budget (a six-word lane at tt). The rx_path testbench had shown 0.04 UI because its DQS pad was a symmetric bench waveform. The far-pad DQS of the lane is not symmetric: its rising edge is pulled up by die A's legs and the termination together and its falling edge by the pull-down against the termination, and it toggles between 1.07 and 1.71 V. Its high and low times are equal only at about 1.42 V (79 % of VDDQ), and they move by about 2 ps for every millivolt of threshold, so the DQ code, 57 mV lower, stretches the high time. Every bit was still received, because the sampling margin stayed above 0.3 UI, but the even and odd slicers sample about 0.13 UI apart within their eyes. The fix is still open: either the strobe's code is trained on the strobe's own balance point rather than taken from DQ, or rx_strobe gets a duty corrector. It stands in signoff/pending.

## Resolve testbench at three CPU minutes a run

benches/resolve.sp took 145 to 170 CPU seconds a run at tt, 44 s of it in each code's transient (3,904 time points at 2.8 Newton iterations each, two thirds of the time in device load). The 2 ps print step of `tran 2p 7.6n` also set the maximum time step, and the 296 transistors of rx_vref, static at each code, were two thirds of the devices evaluated at every point. The control-section loops cost under 1 s a code. The testbench now takes its reference from a copy of the ladder with the paths of codes 0, 36 and 63 only, runs 4.6 ns a code with one settling decision per slicer instead of two, lets the truncation error set the step (trtol=1 with a 50 ps cap, within 0.6 ps of a 2 ps step at every corner) and uses KLU. A run now costs 8 to 12 CPU seconds. The first timed decision of each slicer now follows a settled level, which reads slower than before (144.9 against 142 ps at tt, 203.7 against 196 ps at ss).

## Operating point at ff fell back to the transient op

At ff the operating point with the pad at Vref - 40 mV failed dynamic and true gmin stepping and source stepping in both the old and the new resolve testbench, and ngspice's transient op then cost 20 to 35 CPU seconds a run. Gmin stepping loads every node of the string, so vref starts near zero and rises through the fixed pad level, where the pre-amplifier and rx_level change state. The pad now starts at Vref + 40 mV and the reference is found with the pad at VDD, so vref never passes the pad, and every operating point converges by dynamic gmin stepping. Group nodes that floated between two off switches in a first, smaller copy of the ladder made it worse, so the copy keeps the on fine switch of each of its groups, as rx_vref has.

## Latch operating point at its metastable state

With the pad high at the start, the operating point put both SR latches at their metastable state (q near 0.85 V at code 36 at tt), and the first falling q then came 3 ps sooner than after a settled one (142.0 against 144.9 ps at tt), because the stack node of the q-side NMOS had not settled. The testbench now holds q_e and q_o at VDD for the operating point, as after the idle line, and at tt the three codes then agree within 0.2 ps.

## Late clk_e decisions in the resolve testbench

In the 30-sample mismatch run at ss (resolve deck, signoff sim, schematic) sample 10 gave 240.2 ps, within the 250 ps limit but well above the other 29 samples (198.6 to 230.4 ps). It is the -40 mV decision of slicer_e, whose data crossed at the slicer inputs 29 ps after its clock edge, while slicer_o decided the same sample in 196 ps. The testbench clocks are fixed sources, and at ss clk_e follows the nominal data crossing by only 54 to 69 ps, about 160 ps later in the data eye than the link places it. The figure therefore holds part of the data path's settling as well as the regeneration. About 55 ps more data delay would bring the crossing to the slicer's aperture and could turn the decision wrong. With the pad steps moved 163 ps earlier, which puts the data crossing about 0.5 UI less the aperture ahead of clk_e at ss, a copy of the deck gave 144.0, 197.6 and 107.7 ps at tt, ss and ff and 196.0 to 201.0 ps over the same 30 samples (signoff sim, schematic). The timing of the committed testbench was kept, so it is no easier than before, and the choice of the pad phase against the clocks is open.

## Strobe duty at ff came from the lane's operating point

In the sign-off lane at ff (dqs_vref_code 34) clk_e and clk_o were each far from an even duty, 0.19 and 0.16 UI, while at tt and ss they were within 0.026 UI. The cause is the operating point of the lane deck, not rx_strobe. With device bypass on, the operating point at ff fails dynamic gmin stepping, and true gmin stepping then ends at a point where every gate of both ladder decoders sits near 0.86 V and each ladder supply carries 160 mA. Both references start at 0.97 V, against 1.507 V for the strobe (code 34) and 1.43 V for DQ. The decoders recover within 1 ns, but the references recharge their decoupling through the ladder's source resistance, and after 30 ns the strobe reference was still at 1.26 V and the DQ reference at 1.31 V, with clk_e high for 867 to 1053 ps of each period. The runs were 30 ns copies of benches/lane.sp at ff on the sign-off codes (own runs, schematic). An operating point of the same deck without bypass and with default tolerances converged by dynamic gmin stepping with both references in place, and so did one with reltol 3e-3 and vntol 1e-4 but no bypass (by source stepping). In the 30 ns copy without bypass both clocks were then high 598 ps and low 652 ps in the last periods (0.043 UI each), the same as rx_strobe alone gives on the replayed far-pad strobe at that threshold (597.9 and 599.5 ps high). The lane deck needs an operating point without bypass.

## Both strobe clocks high shorter than low

The 0.043 UI left at ff is a stretch common to both clocks, so the threshold cannot train it out. It was measured on the far-pad strobe recorded by the duty testbench at each corner, replayed through 18 ohm into rx_strobe with the eight-slice load and an ideal reference at the trained tap (own deck, schematic). The common part, the mean high time of clk_e and clk_o less 625 ps, was -0.8 ps at ss (code 47), -13.5 ps at tt (code 40) and -26.3 ps at ff (code 34). Most of it comes from the comparator outputs of rx_level, which rise on the PMOS mirror 8 to 28 ps faster than they fall, so the falling clock edge after each pad edge leads the rising one. The PMOS of both output inverters of rx_level went from 3 to 4 um, which raises their trip point into the middle of the comparator swing. The common part is now +13.7, -1.4 and -15.3 ps (0.022, 0.002 and 0.025 UI) at ss, tt and ff.

The spread of 25 to 30 ps between ss and ff did not narrow in any attempt, so the inverters were only centred. The same replay gave these common parts in ps:

| Change to rx_level | ss | tt | ff |
|---|---|---|---|
| none (output PMOS 3 um) | -0.8 | -13.5 | -26.3 |
| output PMOS 4 um (kept) | +13.7 | -1.4 | -15.3 |
| output PMOS 4.5 um | +19.8 | +3.6 | -11.1 |
| output PMOS 6 um | +35.3 | +15.7 | -1.5 |
| output PMOS 4 um, cross-coupled PMOS 2 um | +17.0 | +1.5 | -11.8 |
| cross-coupled pair 1.5 times wider | +0.2 | -11.7 | -23.3 |
| cross-coupled pair twice as wide | +1.3 | -10.5 | -21.6 |
| tail current 150 uA | +16.3 | -0.5 | -15.9 |
| mirror PMOS 3 um | -11.0 | -21.7 | -33.1 |
| mirror PMOS 1.5 um | +11.5 | -4.3 | -18.9 |
| mirror PMOS 3 um, output PMOS 5 um | +10.8 | -4.1 | -17.5 |
| comparator input pair 4 um | -4.7 | -15.9 | -27.9 |

The 150 uA tail centres about as well as the wider PMOS but costs 0.1 mA more in each chain, so the PMOS was kept. The larger output PMOS also moves the rising clock edges about 6 ps earlier against the data crossing, so strobe_skew_ps in benches/rx_path.sp went from +79.2, +110.7 and +52.6 ps to +85.4, +117.7 and +58.3 ps at tt, ss and ff (signoff sim, schematic). t_resolve_ps in the resolve testbench is 144.1, 200.3 and 108.1 ps against 144, 202 and 108 ps in the sign-off run, and 197.8 to 213.5 ps over the 30 mismatch samples at ss against 198 to 220 ps, with no wrong decision.

## Lanes at ff and ss with the references in place

Whole lanes at ff and ss confirmed the two notes above. They ran a copy of benches/lane.sp without bypass (reltol 3e-3, vntol 1e-4) with the 4 um output inverters, on the codes of model-stage runs (pu 15, pd 12, vref 38 and dqs_vref 34 at ff, pu 44, pd 54, vref 38 and dqs_vref 47 at ss, where pu, pd and dqs_vref are those of the sign-off run), and lanemeas at the aperture of benches/rx_aperture.sp (47.6 and 85.2 ps). Both were own runs of 256 bits on the schematics, 1,839 CPU s at ff and 1,313 CPU s at ss. The operating points needed source stepping at ff and put both references in place at both corners.

| Figure | ff, sign-off run | ff, own run | ss, sign-off run | ss, own run |
|---|---|---|---|---|
| prbs_errors in 256 bits | 0 | 0 | 0 | 0 |
| strobe_duty_error_ui (clk_e, clk_o) | 0.19, 0.16 | 0.026, 0.025 | 0.007 | 0.027, 0.016 |
| sample_offset_ui | -0.22 | -0.10 | -0.19 | -0.083 |
| sample_margin_ui | -0.055 | 0.316 | 0.36 | 0.282 |
| eye_width_ui, eye_height_mv | 0.84, 550 | 0.888, 549 | 0.78, 463 | 0.766, 461 |

The mean high time of the two clocks in the last periods was 15.8 ps short of 625 ps at ff and 13 ps over it at ss, as the replay gave. The duty error at ss rose with the wider inverters, as the replay predicted, and stays within 0.05 UI. The lanemeas of these runs takes the aperture as an input and places the sampler from it, which the one of the sign-off run did not, so the offsets and margins of the two columns are not measured alike. The ff margin of the sign-off run is nevertheless explained by the references, which were still charging from 0.97 V and moved the DQ threshold and the strobe threshold through the run. With both in place the margin at ff is the largest of the two corners, so it does not follow from the data path against the clock path.

## Pad steps of 10 and 20 mV not decided in time

A copy of benches/slicer.sp with the internal nodes saved (own run, schematic, code 36) shows where the time goes at small overdrive. At tt a step of +10 mV, 700 ps before the clock, gives 65 mV between the pre-amplifier outputs, and the comparators of rx_level, whose gain at that input is only about 7, move cmpa from 0.61 to 1.05 V and cmpb from 1.37 to 0.67 V. Their outputs pass the inverters' trip point slowly, so level_p crosses mid-rail about 680 ps after the pad step and the data crossing comes about 240 ps after the clock edge, and the slicer takes the old state. With output PMOS of 3 um the same deck decided 20 mV in 165.4 ps at tt and 111.0 ps at ff and missed it at ss, and missed 10 mV and below at every corner. With 4 um it decides 20 mV in 148.6 ps at tt and 110.1 ps at ff and still misses 20 mV at ss and 10 mV everywhere. Three attempts on top of the 4 um inverters did not recover 10 mV at tt:

| Attempt | 10 mV at tt | 20 mV at tt |
|---|---|---|
| rx_level mirror PMOS 4/0.3 um for more comparator gain | missed | missed, and 40 mV too |
| rx_level input pair 4/0.3 um | missed | missed |
| rx_preamp loads 4 um long instead of 3.5 um (gain about 1.3 times) | missed | 144.1 ps |

The longer mirror and input devices slow the comparator more than they add gain. Longer loads cost bandwidth that ss cannot spare (1.37 GHz against the 1.2 GHz budget with 3.5 um), so none of these was kept.

## rx_level near triode with a dead band at its trip point

A DC sweep of the pad about Vref at 75.5 % of VDDQ through rx_frontend at ss (1.71 V, 105 °C, clocks low) put the input pair of each rx_level comparator at a Vds of 0.228 V against a vdsat of 0.171 V, 57 mV from triode, because its 2/0.15 um pfet mirror needed 1.00 V of Vsg. At tt and ff the margin was 25 and 28 mV. Both level outputs sat above mid-rail from -1.8 to +1.8 mV, and from 1.9 to 3.1 mV on either side they had the wrong sign (probe deck, 0.1 mV steps, schematic). The comparator's gain near balance was about 5, so its output at balance (0.72 V at ss) lay well below the output inverter's trip point, and the weak cross-coupled pair between the outputs then held the unstable branch. On a slow upward ramp at ss the outputs flipped at -3.0 mV.

The mirror pfets are now 6/0.15 um (Vsg about 0.83 V), which gives the input pairs 161, 208 and 156 mV over vdsat at tt, ss and ff and at least 162 mV over the 30 mismatch samples at ss (threshold bench). Each comparator drives a push-pull stage before its output inverter: a copy of the mirror pfet pushes, and an nfet that carries a copy of the diode side's current pulls. At balance both carry half the tail current, so the stage trips where the pair balances at every corner, and either side can swing the node with the whole tail current. The cross-coupled pair is gone. The dead band is 0.14, 0.18 and 0.49 mV at tt, ss and ff. Each chain draws 200 uA more, and rx_path gives rx_current_ma of 1.42 mA at tt against the 1.5 mA budget.

Other second stages were tried on the same DC sweep, in 50 uV steps, and on a transient probe of the stage delays with 80 ps pad edges (own decks, schematic):

| rx_level variant | Both level outputs on one side of mid-rail, tt / ss / ff (mV) | Pad to data crossing at tt, rise / fall (ps) |
|---|---|---|
| as before (2/0.15 mirror, cross-coupled pair) | 3.6 at ss, with the wrong sign out to 3.1 mV either side; tt and ff not read | 488 / 510 |
| 8/0.15 mirror, inverters, no cross-coupled pair | 2.55 / 0.45 / 12.05 | 484 / 508 |
| 8/0.15 mirror, pfet copy into a 50 uA mirrored sink | 0.15 / 0.25 / 2.45 | 656 / 690 |
| low-threshold 3/0.35 mirror, sink of twice the current | 0.15 / 0.45 / 0.95 | 647 / 673 |
| 6/0.15 mirror, push-pull stage (kept) | 0.05 / 0.05 / 0.45 | 521 / 543 |

A sink fed from ibias pulls with a fixed current, so the rising output waited 140 to 180 ps for it. The push-pull stage adds 33 to 43 ps to the chain, shared by the data and the strobe paths.

With the decision made by gain rather than by the inverters, the slicer deck now resolves 10 mV pad steps at tt (151 ps), 5 mV at ff (109 ps) and 20 mV at ss (241 ps), which it missed before. 10 mV at ss and 5 mV at tt are still missed (slicer deck, signoff sim, schematic).

## Threshold from ramps, not DC sweeps

The threshold bench first swept the pad in DC. ngspice in HSPICE compatibility mode, which the kit needs, solves every DC sweep point as a fresh operating point, so a point took 50 to 400 Newton iterations at tt and ff, and the bench took 45 CPU s at tt and 146 CPU s at ff. At ff the sweep also landed on a second solution of the latching stages near the trip point and reported a 0.36 mV dead band that a ramp did not show. With the slicer clocks high the latched slicers tripled the iterations. The bench now ramps the pad at 1 mV/ns over 40 mV to find the data crossing, then at 40 uV/ns up and down over 12 mV around it, with the slicer clocks low. A crossing then lags the pad by under 30 uV. It costs 5 to 7 CPU s a sample at ss and 8 to 14 CPU s at the corners.

## Dead band over the mismatch run

rx_level has one comparator for each output, each with its own pair and mirror, so their trip points differ by their offsets. Over the 30 samples at ss the dead band is 0.5 to 10.7 mV (sigma 2.3 mV), against 0.18 mV without mismatch. The pair (2/0.15 um, 11.2 mV a device in the kit's wrapper) and the 6/0.15 um mirror each contribute about 2 mV at the pad through the pre-amplifier's gain of 6.3. Both slicers see both outputs, so inside that band the slicers' own offsets decide. One comparator with a delay-matched splitter for its two outputs would remove it, and that change is open (signoff/pending, fe_dead_band_mm).

## Rise-to-fall skew on far-pad edges

The skew deck drives die B's rx_frontend from die A's tx_drv through the channel, with runs of three bits and neighbours inverted and then quiet, at the codes found at ff (15, 12) and at ss (44, 54). Falling pad edges reach the data pair later than rising ones at every corner: -16.2 ps at tt, -28.8 ps at ss and -19.8 ps at ff, against 10 ps. The neighbours move it by at most 3 ps. Stage by stage at tt, the first stage's outputs cross 3 ps later on a fall, the pre-amplifier's 4 ps later, and rx_level's outputs 14 ps later. The first stage's outputs sit 16 mV higher in common mode at their crossing on a falling edge, and rx_level's comparators turn that into delay. The same deck gave -15.8 ps at tt with the rx_level of before. Attempts at tt with codes 15 and 12 (own runs of the deck, schematic):

| Change to rx_preamp | Skew at tt (ps) |
|---|---|
| none (16 fF tail feed) | -16.8 |
| no tail feed | -18.7 |
| tail feed 23 fF | -15.5 |
| tail feed 32 fF | -13.9 |
| first tail 300 uA | -18.7 |
| first stage degenerated by 500 ohm between split tails | -18.6 |
| first stage degenerated by 1 kohm | -16.9 |

The tail feed moves the skew by about 0.15 ps a fF, so closing it by capacitance alone would need about 40 fF more at the pad, against its 30 fF budget. The row stays open (signoff/pending, fe_skew).

## Resolve testbench after the push-pull stage

With the push-pull stage, the worst of the 30 mismatch samples in the resolve testbench at ss rose from 213.5 to 246.7 ps, because the data path became 36 ps slower while the testbench's clocks stayed where they were, so the data crossed nearer clk_e. In the link the strobe passes the same chain. The pad steps now lead the clocks by those 36 ps, which keeps the data crossing as far ahead of clk_e as it was, and the 30 samples give 196.5 to 220.5 ps (signoff sim, schematic).

## First layout trials: shared rings, gate stubs and rails

The first trial cell, an rx_srlatch, failed both checks. Where two generator rings of different widths shared a side, and at some junctions of equal ones, the m1 strips that the generator draws along its rings put their contacts 0.28 um apart against 0.38 um (mcon.2). The rings are now drawn with li alone, and the script lays its own rail of li, contacts and m1 along each row's bottom ring side. Units of different widths stand 0.6 um apart. The first routing then shorted s_b, r_b, q and qb in LVS, because the vertical m2 stubs from the gates crossed the horizontal m2 tracks of the other nets. Gate stubs now run in m1 over the ring's li side up to their track. Magic also refuses generator cells whose rings overlap in a hierarchical cell, so the script flattens the block before it writes the GDS.

## Wire estimates refused by LVS

signoff's LVS refuses a schematic that holds ideal elements ("the schematic holds ideal elements, which can't be drawn"). The estimated wire capacitors of rx_preamp, rx_level, rx_frontend and rx_strobe are therefore gone, and the drawn layouts carry their wiring instead.

## Pad capacitance over the budget with the tail feed

The first extracted front end gave 33.8, 35.6 and 32.2 fF at the pad at tt, ss and ff with the pad at Vref (fe_pad_cap bench, own signoff sim runs), against 30 fF. The schematic without wire estimates gave 26.5, 28.5 and 24.9 fF, and without the 16 fF tail-feed MIM 16.1 fF at ss, so the feed alone put 12.3 fF on the pad, and its bottom plate and pad spine added about 2 fF of wiring. The feed had bought 1.9 ps of skew at tt (section Rise-to-fall skew on far-pad edges). It is removed from rx_preamp, and the pad and Vref spines, which had run side by side for about 9 um, now rise as an equal pair 3.5 um apart on either side of the first-stage pair's centre. The drawn front end then gives 20.2, 19.9 and 20.3 fF.

## Data path slowed by its own wiring, and the strobe drawn from the same chain

On the first extracted front end at ss the resolve testbench took every clk_e decision as wrong, because the data pair crossed at the slicers 418 ps later than on the schematic, after clk_e's edge. Stage by stage from the pad step (own run with probes, ss, sample 0), the pre-amplifier's outputs crossed after 198 ps against 128 ps, rx_level's after 716 ps against 418 ps, the delay buffer's after 890 ps against 527 ps and the data pair after 1116 ps against 698 ps. Taking the wiring off rx_level's inner nets in a copy of the extracted netlist gave back 150 ps, off its outputs 111 ps. The lane at tt then stopped in its model stage, where the path deck found no flip of the rising decision within its search, because the schematic strobe path no longer matched the drawn data path.

Redrawing the pre-amplifier, rx_level and the buffers for shorter nets took rx_level's inner nets from 4.7 to 7.1 fF down to 3.8 to 6.1 fF and its outputs from 8.1 to 5.1 fF, but no further: the metal over a device's own source and drain columns sets a floor (1.7 fF for a 6 um pfet's drain, 1.2 fF for a 4 um nfet's, from single units extracted alone), which is above the estimates the schematics had carried. The strobe receiver is therefore drawn as well, from the same procedures as the front end's pre-amplifier and rx_level, so that both chains carry the same wiring by construction, and the strobe's estimated loads are gone. The path deck's trials grew from 2.1 to 2.6 ns, because the slower strobe put clk_o's sampling instant past the end of a trial.

## Resolve time on the drawn slicers

With the data placed ahead of the clocks again, the drawn slicers took 279 ps at ss from clk_e to q against 250 ps, where the schematic took 197 ps. Taking the wiring off single net groups in a copy of the extracted netlist gave back 44 ps on the slicer outputs, 41 ps on the SR latch nets and 17 ps on the slicer's inner nets. On the -40 mV decision the slicer output crossed mid-rail 127 ps after the clock, qb 89 ps later and q another 83 ps later. Attempts (own runs of the resolve testbench at ss, extracted, or of copies of its netlist):

| Change | Resolve at ss (ps) |
|---|---|
| none | 279 |
| slicers redrawn for shorter nets | 299 (the outputs stayed near 7 fF, the tails and data grew), reverted |
| latch pfet driving qb 3 to 4.5 um and the q pull-downs 4 to 6 um, copies of the netlist | 286 to 308 |
| slicer regeneration nfets 2 to 3 um | 304 |
| direct pull-downs from inverted inputs added to the latch | 241 on one sign, 303 on the other |
| every nfet of the slicer and latch low-threshold | 235 |
| the same with the set pfets 3.5 and 4.5 um | 224 |

The last one is kept: rx_slicer and rx_srlatch use nfet_01v8_lvt throughout, xpq1 is 3.5 um and xpqb1 4.5 um, and rx_clkload's tail follows the slicer's. Drawn, it gives 229 ps at ss, and 225.8 to 235.6 ps over the 30 mismatch samples at ss (signoff sim, extracted). rx_duty, which uses both cells, kept its offset within -0.0029 to +0.0021 UI over its 30 samples at tt (signoff sim, schematic).

## Slicer table at ss with the drawn front end

The model stage of the lane at ss stopped training, because every decision of the training was late: the slicer deck wrote 1000 ps at every overdrive. The deck changed the pad 700 ps before each clk_e edge, and the drawn front end's pad-to-data delay at ss is 930 ps, so no level reached the slicers before its clock. The deck now measures that delay on its first 100 mV step and moves both clocks so that each level reaches the data pair 150 ps before its clk_e edge. At ss it then decides 20 mV and more (254 ps at 20 mV, 223 ps at 100 mV) and misses 10 mV and less (own run of the deck, extracted).
