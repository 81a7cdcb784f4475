# Lane bring-up

## Run time far above the plan

The plan expected about one CPU second a bit for the whole transistor lane. The first lane at tt, with four words, took 1096 CPU seconds for 35 ns of transient, about 20 s a bit, and a full 34-word run would have taken over an hour and a half at each corner. A 5 ns profile showed 25,426 circuit equations (the kit's MOSFET model adds body and series nodes to every device), about 80 ms a Newton iteration, 3.4 iterations a timepoint and 3.5 GB of memory, because every node was kept.

The fixes were taken in this order. The leg gating was folded into the final gates, which took tx_drv from 1106 to 686 MOSFETs (doc/notes/tx_drv.md). Die A's idle receivers were replaced by their input capacitance, die B's idle serialiser was left out, and the seven extra slicers on the strobe clocks became their gate load (rx_clkload, the same cell that loads the data path). The transient saves only the vectors that the measurement reads. The 34 words run as two overlapping segments side by side, joined on the long time axis by lanestitch (doc/lane.md).

## Transient stopped at its first step

With every block in place the transient stopped within a picosecond with "timestep too small". The cause was the plain junction models of io_esd (doc/notes/tx_drv.md), which are now the kit's ESD diode models.

## Quadrature clock delay not parsed

The clk800_q source was written as `pulse(... 2e-9+312.5p ...)`, which ngspice does not evaluate outside braces. The delay is now written in braces, and the DQS edge lands a quarter period after clk800.

## Memory of a lane run

Each lane segment holds about 3.4 GB in ngspice, because the kit's MOSFET models are evaluated with instance parameters and every instance carries its own model copy. Six runs at once (three corners, two segments each) need about 20 GB, which is what a 24 GB machine can hold, so the lane first ran as two segments a corner and `make test` runs signoff with three jobs at a time. The lane now runs as one segment a corner (see below), so three corners side by side hold about 10 GB.

## One corrupted bit at the segment joint

The first joined record had a far-pad eye 0.11 UI wide with its centre at the right edge of the bit, while every bit was received correctly. The pad trace, read at the bit centres, matched the sent stream except for one bit just after the joint. The joint sat one nanosecond after the next segment's first own bit left die A, so the earlier segment supplied a stretch in which it was already repeating its last word. The joint now lies two bits before that bit, where both segments carry the same stream, and the same record gives an eye 0.89 UI wide and 527 mV high over its 32 bits.

## Cost profile

The first sign-off run cost 13.5 to 17.5 CPU seconds a compared bit. To find what dominates, the second segment's deck of that run (words 16 to 33) was cut to 15 ns and run alone at tt with `rusage all` and the option listing, in the same run folder form as the lane script. The clocks start at 2 ns, so 13 ns of it are clocked. The machine carried other runs at the same time, so the CPU seconds below are comparable only within this note, and ngspice's own timers, which count wall time, are used for the split alone.

| Item | Value |
|---|---|
| Circuit equations | 25,426 (kit MOSFETs add body and series nodes) |
| Matrix entries | 144,486, plus about 20,000 fill-ins |
| Kit instances | 4,068 MOSFETs, 754 poly resistors, 8 MIM capacitors, 8 ESD diodes |
| Deck after expansion | 758,132 lines, because each MOSFET instance gets a copy of every size bin of its model |
| Largest resident size | 3.39 GB, about 0.7 MB a kit instance |
| Before the first step | about 50 CPU seconds: expansion and parsing of the kit's models, then an operating point that needs dynamic gmin stepping |
| Accepted time points | 1,189 and 130 rejected, 52 a UI while clocked and 34 a UI before the clocks start |
| Newton iterations | 5,112, 3.9 a time point |
| Transient time split | load 51 %, LU factorisation 25 %, solve 19 %, truncation 2 % (Sparse 1.3) |
| CPU | 465 s |

Three things force the time step. The 20 ps largest step sets 31 points a UI even on a quiet line, and 275 of the 1,079 clocked steps sit at it. Every corner of a PWL or pulse source is a breakpoint, after which ngspice drops to first order and restarts at a tenth of its last step. The bench clocks give four such corners a UI (the 50 ps ramps of clk800 and clk800_q, with clk400 and clk200 on the same instants), the neighbours about one a UI and the data sources 0.4. In the profile 428 of the 1,079 clocked points lie within 25 ps after a breakpoint. The rest is the circuit's own truncation error on its switching nodes.

Each change was run on the same 15 ns deck and compared with the run before it. The comparison covers every clock and pad crossing after 3 ns (clk_e, clk_o, the far pad at the mean Vref, the slicer input difference and both slicer outputs), the largest voltage difference of the far pad, Vref and DQS pad, and the energy of every supply source.

| Run | Change | Accepted, rejected points | Iterations | CPU s | Largest edge move | Kept |
|---|---|---|---|---|---|---|
| 0 | as committed: Sparse 1.3, trapezoidal, reltol 1e-3, 20 ps step, 50 ps clock ramps | 1189, 130 | 5112 | 465 | | |
| 1 | KLU | 1189, 130 | 5112 | 267 | 0 (same points) | yes |
| 2 | 1 with device bypass | 1182, 133 | 5205 | 236 | 0.5 ps | yes |
| 3 | 1 with a 50 ps largest step | 1061, 241 | 5152 | 270 | 5.8 ps | no |
| 6 | 1 with Gear integration | 1400, 291 | 6328 | 313 | | no |
| 5 | 1 with smooth clock sources | 914, 148 | 4225 | 224 | 4.4 ps (clock), 4.9 ps (slicer input) | yes |
| 7 | 5 with device bypass | 910, 143 | 4303 | 189 | 0.7 ps | yes |
| 8 | 7 with abstol 1e-9 | 923, 136 | 4298 | 186 | | no |
| 9 | 7 with reltol 2e-3 | 816, 53 | 3639 | 165 | 2.2 ps | yes |
| 10 | 7 with a 40 ps largest step | 778, 274 | 4374 | 185 | | no |
| 11 | 9 with a 40 ps largest step | 551, 130 | 3068 | 150 | 17 ps | no |
| 12 | 9 with reltol 3e-3 | 793, 18 | 3422 | 137 | 2.5 ps | not yet |
| 13 | 9 with smooth data and neighbour sources | 793, 54 | 3547 | 145 | 3.3 ps | not yet |

Against run 1, run 9 moves the clock edges by at most 3.8 ps (1.8 ps on average), the pad crossings by at most 3.0 ps, the slicer input crossings by at most 5.2 ps, the far pad by at most 8.5 mV (on an edge) and the energy by 0.04 %. Run 9's settings are the lane deck's: KLU, device bypass, reltol 2e-3, the 20 ps largest step and smooth clock sources. Its transient took 29 % fewer iterations than run 0 and its load, factorisation and solve times fell to 42 %, 14 % and 6 % of run 0's. Load is now 71 % of the transient, so what remains is the kit's MOSFET evaluation at about 4,300 iterations for 15 ns. A larger step is no cure, because the rejected points eat the saving, and with reltol 2e-3 it moves the edges by up to 17 ps.

The clock sources are tanh(k sin) waves with the 40 ps 10 to 90 % edge and the crossing instants of the 50 ps ramps, so they set no breakpoints. The data and neighbour sources stay as ramps, because the neighbours' edge shape sets the far-end crosstalk and their breakpoints cost little.

Fewer segments cost less, because each segment repeats two words and its own start-up. One segment of 34 words replaces two of 18, which saves about an eighth of the CPU and half of the memory, at twice the wall time of a segment.

Runs 12 and 13 came after the corner runs below and are not in the deck. Each saves a few percent of the iterations. Run 13's window holds few neighbour edges, so it understates what smooth neighbour sources would save over a whole run, and their edge shape would have to be shown harmless to the crosstalk first.

## Cost of the lane after the profile

The lane was run at each corner with `signoff sim signoff/tayra.toml lane --corner C` (schematic), one segment a corner, three corners and other benches on the 8-core machine at the same time (load average 10 to 14).

| Corner | Lane CPU s | CPU s a bit | Accepted, rejected points | Iterations | Memory | Before |
|---|---|---|---|---|---|---|
| tt | 1454 | 5.68 | 10816, 1036 | 51482 | 3.39 GB | 13.5 to 17.5 s a bit in the first sign-off run |
| ss | 1325 | 5.17 | 10619, 593 | 46503 | 3.39 GB | 35.3 s a bit with six segments |
| ff | 1569 | 6.13 | 11190, 1240 | 56808 | 3.39 GB | not run before |

The preliminary decks add about 175 CPU seconds a corner (leg table 40 to 50 s, levels 6 s, taps 8 s, timing 110 to 140 s, the last down from 190 s). Every corner stays above the 5 CPU seconds a bit of the plan, ff the most because its faster edges take more points. CPU time depends on the load of the machine, and these runs shared it with other benches as the sign-off run does. What remains is the kit's MOSFET evaluation, about 4.2 to 4.6 Newton iterations a time point at 57 to 61 accepted points a nanosecond.

At ss the figures agree with the earlier six-segment run on the same circuits and bits (eye 467 mV and 0.82 UI, sampling margin 0.29 UI, strobe duty error 0.19 UI before, 473 mV, 0.822 UI, 0.293 UI and 0.180 UI after). A 128-bit comparison at tt against the old deck was started and stopped before its end, to leave room for the corner runs.

## Clock sources placed 50 ps and 675 ps early

The first profile run with smooth clock sources moved clk_e by 674 ps. A B-source expression takes a braced parameter expression as pasted text without parentheses, so `time-{2e-9+312.5p+25p}` became `time-2e-9+312.5p+25p`. The clock expressions now use parameters by name (`time-fall800q`), and a single source checked against a pulse source crosses mid level at the same instants within 0.1 ps.

## Trained codes in place of the DC sweeps

The lane first took its ZQ codes from the leg table and one Vref code from the tap table, and used that code on the strobe's ladder as well. The strobe's threshold then sat near the DQ mid level (75 % of VDDQ), well below the 79 % at which the far-pad strobe's high and low times match, and the strobe duty error was 0.15 UI at tt (lane, signoff sim, tt, schematic). The lane now runs the model bench first and takes every code from the logic's training on the link model, each die on its own code ports, with rx_vref_dqs on dqs_vref_code_b and rx_duty on the slicer clocks.

At tt the model stage trained both dies to pu_code 28, pd_code 26, vref_code 37 and dqs_vref_code 40 (model stage of the lane, signoff sim, tt). The duty testbench inside it found its balance at code 41 with duty_hi changing between 40 and 41, so the trained strobe code lies one code below the balance, on the side where duty_hi is high.

A first run of the lane deck in a folder built from another bench's header and cell files stopped in gmin stepping with the bench inverters at mid level. The same deck on the signoff tt header and the project's cells found its operating point by dynamic gmin stepping, as the lane did before, so the fault lay in that folder and not in the deck.

The lane transient at tt had used 2,460 CPU seconds and had not ended 41 minutes into its run, against 1454 CPU seconds for the whole transient before these changes. rx_vref_dqs (its decoder holds 296 static transistors) and rx_duty were added to die B.

## Transient run twice

The first sign-off run on the trained codes took about 48 CPU minutes a corner for the lane transient, twice the figure before. The log showed a second "Initial Transient Solution" after the control block had written lane.dat. In batch mode ngspice runs the deck's .tran line once more after the control block when the deck holds .meas lines, and the duty_hi_v measure had added one to benches/lane.sp (benches/lane_timing.sp had three already, so the timing deck always ran twice). Both control blocks now end with quit, and the timing deck at tt takes 61 CPU seconds instead of about 120, with the same fall_mid, fall_20 and fall_80 to the last digit.
