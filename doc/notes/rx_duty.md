# Strobe duty detector and ladder notes

## Behavioural poly in the filters

The first rx_duty used res_xhigh_po for its filter, tail and load resistors. In the first operating point of the live chain (transmitter, channel, receiver and rx_duty at tt) ngspice reported a singular matrix at the first filter node and fell back to dynamic gmin stepping. The kit models res_xhigh_po with a body resistance that is an expression of its own terminal voltage, which ngspice turns into a behavioural element. Every resistor in rx_duty is now res_high_po, whose model is linear, and the warning is gone. The 25 kohm and 100 kohm sections are longer (24 and 99 um at 0.35 um wide) but still small beside the MIM capacitors.

## Ladder decoder dominated the receive-side run

A 20 ns transient of rx_strobe, its eight-slice loads, rx_duty and rx_vref_dqs at tt took 21 CPU s. With a resistor divider in place of rx_vref_dqs it took 2.9 s, and with the string alone and no decoder 6 s. The 296 static transistors of the decoder are evaluated at every Newton iteration. The duty testbench therefore never waits for the ladder inside a run: each trial is its own transient, whose operating point settles the ladder at the new code.

## Whole chain too slow for a code sweep

Die A's DQS transmitter, the channel, die B's terminating transmitter and the receive side together cost about 17 CPU s a ns with 5 ps steps, and still about 5 CPU s a ns with 50 ps steps, because the two drivers hold over 1,200 transistors. A sweep of a dozen codes on the live chain would take tens of minutes a sample. The testbench records the far-pad strobe once from the live chain and replays it, through the far pad's impedance, into the receive side for the sweep.

## The far-pad strobe drifts for several ns

In the first recording the far-pad strobe still moved 11 mV from one period to the next 4 ns after the clock started, and 3.7 mV after 10 ns, with both levels falling together. The low-frequency skin branches of the channel have L/R near 8 ns, so the average line current, and with it both levels, settles slowly after the transmitter starts from a static operating point. A shift of 13 mV moves the balance point by more than two codes. The recording ran for 20 ns, and the testbench fails when the last two periods differ by more than 1 mV. With the drawn rx_strobe at ss the last two periods of 20 ns still differed by 1.88 mV (1.39 mV after 24 ns, 0.90 mV after 26 ns and 0.71 mV after 28 ns, own runs of the recording deck), so the recording now runs for 28 ns.

## Replay at 200 points a ns

The first replay used every 5 ps sample of the recording as a PWL corner. Each corner is a breakpoint, so the sweep ran at 200 time points a ns and took 10 CPU minutes for four codes. The recording was then thinned to the corners that kept it within 0.2 mV, about 60 a period.

## Breakpoints of the replay

Even thinned, the replay's PWL corners remained breakpoints, about 300 in each 8.5 ns trial, and ngspice cuts the step to a tenth of the gap at each one. A single trial at code 34 (tt, own run with `rusage all`) took 2,047 time points and 30 CPU s, 21 s of it in the matrix load. The sweep now reads the recording through a B-source, pwl() of the time folded into one period, which sets no breakpoints, and the maximum step goes from 50 to 20 ps. The same trial then took 449 time points and 10 CPU s, and its duty changed by 0.00002 UI. With a 50 ps maximum step it took 229 points but moved the duty by 0.0014 UI, and with a 30 ps step 319 points and 0.00007 UI. The B-source holds every 5 ps sample of the recording, so the thinning is gone.

At ff and ss the old deck's 50 ps step itself was off. At code 34 (ff, single trials) the thinned PWL with a 50 ps step gave -0.00021 UI, the same PWL with a 20 ps step -0.00219 UI, and the B-source -0.00254 UI at 20 ps and -0.00248 UI at 10 ps. At code 42 (ss) the same four runs gave 0.0482, 0.0527, 0.0537 and 0.0535 UI. Most of the change in duty.dat between the old and the new sweep (at most 0.0006 UI at tt, 0.0029 UI at ff and 0.0055 UI at ss, own runs on one netlist) is therefore the old step's error.

## Filter settling per trial

Each trial starts from an operating point with the strobe clocks at the rails, so the filter nodes start at the rails and need about 150 ns to come within 0.001 UI of their periodic state. The testbench holds the four filter nodes at the clock averages measured in the same trial and lets them go where the first section crosses its average, which is where its periodic waveform passes that value. The comparator then decides about 2 ns later.

## Comparator decided against its input

With the filters and clocks in place, the duty testbench found the trip point at -0.005 UI at tt and beyond +0.006 UI at ff on nominal devices, and two mismatch samples at tt moved it by more than 0.01 UI. A testbench that holds rx_duty's inputs at dc about VDD/2 and bisects their difference (benches/duty_offset.sp) then showed decisions that did not follow the sign of the input at tt: high at -5 mV, low at +5 mV and +20 mV, high at +40 mV. The pre-amplifier gave only about 7 times the input at a common mode near 1.54 V, so the slicer's input pair ran with a current difference near 13 %, while the hold latch loaded its two inputs unequally (6.5 um of gate on one side, 5 um on the other, and different feedback with its state). The load difference won. Each slicer output now drives one identical inverter pair and the hold latch sits behind the pairs, and the pre-amplifier loads went from 100 to 200 kohm, which doubles its gain and brings the latch inputs down to about 1.3 V. The same testbench then found the offset within 0.01 mV of zero at tt, ss and ff, and a sigma of 2.8 mV (0.0016 UI) over 30 mismatch samples at tt. The data slicers are not affected, because their inputs arrive rail to rail.

## Decisions that remembered the previous trial

After that fix the duty testbench at ff still decided high at code 32 (duty -0.027 UI) and low at code 16 (+0.10 UI), in each case the decision of the trial before. Each trial had held the filters at the previous trial's averages until its own were measured, 1.6 ns before the decision. With the held difference near 0.46 V the pre-amplifier was driven hard to one side, and its 200 kohm outputs, with about 8 fF each, had not recovered when the comparator decided (the pre-amplifier still gave +0.67 V for -27 mV at its inputs). A single trial at code 16 decided correctly. Each trial now holds both filter nodes at VDD/2 until its averages are known, so the pre-amplifier starts balanced, and duty_clk rises 3 ns after the averages are applied rather than 1.6 ns.

## Seven rows in a mismatch sample

With coarse codes 0, 32 and 63, the first mismatch sample at tt found its balance between codes 32 and 33, so the bisection ended after two codes and duty.dat held seven rows, and the testbench failed its own check for eight. The coarse codes are now 0, 21, 42 and 63, so the bisection always spans 21 or 22 codes and the table holds eight or nine rows. The same sample then passed with eight rows.
