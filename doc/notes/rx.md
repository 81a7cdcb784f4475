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
