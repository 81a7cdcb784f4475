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
