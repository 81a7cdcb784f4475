# Characterisation testbenches

## No decision at small overdrive

The first slicer deck alternated the pad between +od and -od from 2 mV upwards and resolved only the 100 mV pair at tt, because each missed decision left q_e where the next step expected to find the opposite level. Taken from 100 mV down, the same deck resolves 100 and 40 mV at every corner and 20 mV at ff, and leaves q_e unchanged at 20 mV and below at tt and ss and at 10 mV and below at ff (slicer deck, signoff sim). A DC sweep of rx_preamp and rx_level alone, up and down through Vref, switches rx_level within 5 mV of Vref at tt, 4 mV at ss and 9 mV at ff (a probe deck, not kept), so there is no static dead band. The chain takes longer than the 700 ps that each level is held, less the buffer delays, to switch at these overdrives. The resolve row at 40 mV passes, but the receiver does not decide bits whose overdrive at the sampling instant is 20 mV or less, which is a larger band than the model's noise and offset terms alone would give. It is not fixed here, because rx_preamp and rx_level belong to the receiver. slicer.dat records these points as 1000, and the model must treat such samples as undecided.

## Codes by a sweep in the pulse deck

The first pulse deck found its ZQ codes itself, with both single legs in the circuit and a DC sweep of one source whose level the bench decoded into the six code bits. Every point of the sweep fell back to dynamic gmin stepping, about 200 iterations each, and the 64 points took 587 CPU seconds at tt with all three lines in the circuit. The codes now come from benches/pulse_codes.inc, which benches/pulse_codes.sh writes from the leg_table deck and legtable at the three corners.

## Operating point of the transmit latches

Node sets on the latch and flip-flop storage nodes did not hold: the operating point of the first pulse deck still left both dies pulling the pads to 0 V, because the direct Newton solve failed and gmin stepping ignored them. `.ic` held them but the operating point then took 1395 iterations (51 CPU seconds for one line). The deck now picks the clock levels at time zero so that the state reached from an all-zero start is the right one: clk800 high, which leaves the DQ mux showing its d1 slave (a one) and both dies' DQ flip-flops in odt, and clk800q low, which leaves the DQS mux on its d1 slave and its die A flip-flops in drive. Die B's pre-drivers on both lines run on clk800 so that they stay in odt. Die A's DQ flip-flops take drive on the first clk800 rise with the pull-ups held on, and the victim column stays within 0.1 mV of zero until 0.6 ns after the launch.

## Zero level with both clocks low

The zero level was first read with both phases of every clock pair held low, so that the latches would pass their inputs. That gave 0.925 V at tt, but at ff the far pad settled at VDDQ, and at ss the deck's own check stopped the run because the near pad stayed above 0.75 VDDQ (pulse deck and an operating-point probe of the crosstalk line, signoff sim, ss and ff). With both clocks low the flip-flops of tx_predrv pass a zero through the PMOS half of each transmission gate only, against a clocked feedback PMOS that is also on, so the slave settled near 1.1 V and the mode decoded as odt. The zero-level operating point now uses the same clock levels as the start of the transient, where every flip-flop is either transparent through a full transmission gate or holds the state that an all-zero start gives. Die A of the crosstalk line, whose flip-flops run on clk800q and start in drive, then holds its far pad at 0.925 V (tt), 0.876 V (ss) and 0.968 V (ff).

## Run time over the budget

The characterisation testbenches should each take under 30 CPU seconds a sample. In the runs of the results table, on a machine with a load average of 10 to 13 on 8 cores, noise.sp took 5 to 8 s, slicer.sp 29 to 30 s at tt and ss and 41 s at ff, path.sp 27 to 61 s and pulse.sp 213 to 231 s. path.sp spends nearly all of its time in five trial transients, each of which starts from a cold operating point that needs gmin stepping. pulse.sp holds six tx_drv, about 28,000 equations, and in an earlier version of the deck expanding the subcircuits and kit models alone took about 50 s. Its two cold operating points need gmin stepping before the transient starts. It also holds about 3.7 GB, and two of its runs were stopped by the kernel's out-of-memory killer while lane runs shared the machine. On a probe deck of one line with its clocks stopped after the launch, lifting the step limit from 5 to 250 ps cut a 17 ns transient from 117 to about 17 CPU seconds and moved the far pad by at most 15 mV on its edges, so the deck keeps a 40 ps limit. What remains would need fewer drivers in the deck, for example a DQS response taken from the DQ line, which the 81 mV difference between the two columns argues against.

## Profiles of the model bench's decks

Each deck was run once at the corner named below with `rusage all` added at the end of its control section (own runs, schematic netlists, the model bench's header and netlist, on the shared machine at a load near 8). The table gives what the run spent and what forced it.

| Deck | Corner | CPU s | Equations | Where the time went |
|---|---|---|---|---|
| pulse.sp | tt | 207 | 27,683 | 37 s expanding subcircuits and 19 s parsing, the zero-level operating point in 213 iterations (8.5 s), the transient's own operating point in about 1,270 iterations of gmin stepping (about 64 s), and the transient in 2,215 iterations over 626 time points (97 s, 72 s of it in the load) |
| duty.sh, strobe run | tt | 92 | 9,928 | 1,220 time points and 373 rejected ones over 20 ns, about 77 a period, and 6,510 iterations |
| duty.sh, sweep | tt | 27 to 30 a trial | 2,886 | about 2,050 time points in each 8.5 ns trial, and 14 trials in the sweep (377 CPU s in the model bench's run) |
| zq_cal.sp | tt | 49 | | 14,280 time points, 2,202 rejected ones and 64,691 iterations over 212 comparisons |
| path.sp | tt | 58 | | five cold operating points of about 640 iterations each (29 s) and 1,215 time points held to the 10 ps limit (36 s) |
| slicer.sp | ff | 46 | 2,734 | two operating points in which dynamic gmin stepping failed and true gmin stepping took about 2,500 iterations each (22 s), and 1,087 time points against a 20 ps limit (22 s) |

The kit places the binned model cards of sky130_fd_pr__nfet_01v8 and its kin inside each transistor's subcircuit, and the expansion time grows with the number of kit transistors in the deck (2.5 s for the sweep, 7 s for the strobe run, 37 s for the pulse deck). In the sweep and the strobe run each breakpoint cuts the step to a tenth of the gap to the next one, and the steps then take several points to grow back. In the strobe run the four corners of the clock sources in each period cut the step to about 1 ps. In zq_cal the code change and the zq_clk edge of every comparison each take about 33 time points, from 10 ps steps at the edge back up to the 25 ns limit.

## Cuts

| Deck | Change | CPU s before, after | Largest change in its table or figures |
|---|---|---|---|
| duty.sp | replay through a B-source with no breakpoints, 20 ps step limit (Strobe duty detector and ladder notes, section Breakpoints of the replay) | sweep 377 to 77 at tt, 415 to 85 at ff, 368 to 74 at ss | duty.dat 0.0006 UI at tt, 0.0029 UI at ff and 0.0055 UI at ss, mostly the old 50 ps step's error, trip_offset_ui 0.00007, 0.00002 and 0.00028 UI, dqs_balance_code unchanged |
| path.sp | five trials in one transient, paused after each to place the next DQ pulse, so one operating point | 60 to 34 at tt, 151 to 48 at ff, 38 to 36 at ss | 0.6 ps at tt and ss and 0.5 ps at ff (data_delay_rise_ps), aperture_ps 0.08 ps |
| slicer.sp | source stepping for both operating points | 27 to 22 at tt, 40 to 35 at ff, 28 to 28 at ss | 0.11 ps at ff (40 mV row), 0.05 ps at tt, none at ss |
| pulse.sp | device bypass | 210 to 119 at tt, 235 to 133 at ff, 262 to 136 at ss | 0.68 mV at tt, 0.28 mV at ff and 0.32 mV at ss (pulse.dat), far_one_v and far_zero_v unchanged |

The before figures are the model bench's own runs of the old decks (signoff sim at each corner). The after figures at tt and ff are from the whole model bench runs below and those at ss from own runs of the deck. The changes come from own runs of the new decks on the header and netlist of the runs before, because a cell changed in between. The path deck's strobe pulse now repeats every 2.1 ns, and each trial's measures start at its own beginning. The slicer deck's transient operating point at ff still fails source stepping and is then found by ngspice's transient ramp, which takes fewer iterations than gmin stepping did. slicer_wrong_decisions is unchanged at every corner, and no row moves from or to 1000 ps.

The whole model bench (`signoff sim signoff/tayra.toml model`, own runs with the new decks and model.sh's chains rebalanced so that path runs beside the pulse deck) printed model_bench_cpu_s = 439.9 at tt and 516.2 at ff, against 922.7 and 1124.5 in the runs before the cuts, and took 266 s and 303 s of wall time. rx_level's output pfets went from 3 to 4 um between those runs, so their receiver figures (path, slicer, noise and duty) also moved for that reason. The table changes above are from runs on one netlist.

## Attempts that were not kept

| Deck | Attempt | Result |
|---|---|---|
| duty.sp | device bypass | one trial took 27 CPU s as before |
| duty.sp | B-source replay with a 50 ps or 30 ps step limit | 7 s and 9 s a trial, duty moved by 0.0014 UI and 0.00007 UI at tt |
| duty_strobe.sp | clock sources as B-sources with no breakpoints | 92 to 84 CPU s, far_high_v moved by 0.7 mV |
| duty_strobe.sp | device bypass | 92 to 87 CPU s |
| slicer.sp | device bypass | every decision lost, every row 1000 ps at ff |
| pulse.sp | source stepping for both operating points | far_one_v and far_zero_v both 0.883 V at tt, a wrong state of the mode flip-flops |
| pulse.sp | device bypass with an 80 ps step limit | 126 CPU s at tt, pulse.dat moved by up to 2.1 mV |
| path.sp | 20 ps and 14 ps step limits in the single transient | 29 and 35 CPU s, data_delay_rise_ps moved by 3.4 and 1.1 ps |
| zq_cal.sp | trtol 14, reltol 0.002 and gear integration, on the first eight comparisons | 545 time points became 458, 458 and 724 |
| duty_strobe.sp | line current preset of 0.5 and 0.6 VDDQ/34 at tt and 0.45 VDDQ/34 at ff, to settle the levels sooner and shorten the run | between periods 5 and 14 the high level moved by 0.7 mV (0.5, tt), 4.1 mV (0.6, tt) and 1.9 mV (0.45, ff), against 3.0 mV (tt) and 4.0 mV (ff) at 0.4, so no single preset settles both corners sooner and the run keeps its 20 ns |

## Still over 30 CPU s

In the whole model bench runs at tt and ff the pulse deck took 119 and 133 CPU s and held 3.7 GB, most of it in expanding and parsing its kit transistors and in a transient that runs at the 40 ps limit. The duty testbench took 156 and 176 CPU s, of which the 20 ns strobe run was 78 and 90 s. Its length is set by the slow settling of the channel's skin branches, and the far-pad levels still fall by 0.1 to 0.3 mV a period at its end. zq_cal took 40 and 41 CPU s, because each of its 212 comparisons needs about 67 time points. path.sp took 34 and 48 CPU s and keeps its 10 ps limit, because a longer step moved the delays by more than a picosecond. The leg_table deck (43 and 45 CPU s) and the impedance deck (12 and 19 CPU s) were not changed here.

## Pulse deck on the mode flip-flops' power-up state

The pulse deck's operating points rest on the mode flip-flops of tx_predrv, which have no reset, and with the bench clocks static one latch of each holds whatever the solver lands on. With the planted leg fault at ss the operating point left the crosstalk line's pre-driver in odt, and the deck refused its zero level. In the same runs without the fault, the ss transient, whose own operating point is found with device bypass, started with far_one_v at 1.70709 V instead of VDDQ, and its strobe pulse was 43 mV off at 1.13 ns and the victim 6 mV off, against a run of the same deck without bypass. The deck now sets nodesets on the slave nodes of every pre-driver, drive for the two on clk800q and odt for the four on clk800, the states that the first clock edges of the transient give. With them the ss pulse table lies within 1.5 mV of the run without bypass, which is unchanged by the nodesets, and the tt and ff tables moved by at most 0.05 mV (own runs of the model bench's pulse decks, schematic).

## Pulse deck operating point at mid-rail after the pre-driver reset

Once tx_predrv had its reset, the pulse deck at tt stopped with "measure near_80 out of interval". Its zero-level operating point (a copy of the deck with the operating point printed) had the flip-flops of the four pre-drivers on clk800 at mid-rail, ft1 and gt1 both at 0.83 V, so die B's termination was off and the far pad sat at 0 V. clk800 is high at the operating point, so those slaves are transparent and their masters hold the state, and the nodesets on the slave nodes alone no longer steered the solver. Nodesets on the master nodes of those four pre-drivers (fs1 and gs1 low, fm1 and gm1 high, the odt state that the slaves already had) give far_zero_v of 0.924943 V at tt, that of the earlier tt runs.

A lane at ss on those nodesets then trained on a strobe table that rose by 0.8 V: in the transient's own operating point the DQS line's tx_latch_mux held a zero in its d1 slave, which it outputs while its clock is low, so the far pad started at its zero level and reached its one level only after the clocks ran. The lane still passed its rows (model against transistors 6.5 %), but the trained dqs_vref_code fell from 47 to 46 and the model's sampling offset moved by 0.09 UI. The deck now also sets nodesets on the d1 slaves of both muxes (the one that their d1 inputs carry), which gives the ss table of the earlier run within 1.6 mV, and it stops when any line ends the table more than 10 mV in all away from its one level; good tables end within 3 mV at every corner, and the broken one ended 0.82 V away and was refused (own runs of the deck in copies of the run folders, schematic).

## Duty strobe record not periodic at ss after the pre-driver reset

With the reset in tx_predrv, the model bench at ss stopped in the duty testbench: "the far-pad strobe is not yet periodic (1.11393 mV, 3.34 ps from one period to the next)", against the script's 1 mV and 6 ps. The strobe deck's operating point had die B's mode flip-flops in drive, as it had with the cell before the reset, so the start was not the cause. The same deck on the cell before the reset gave 0.39 mV and 0.07 ps, but 1.16 mV and 1.69 ps once both dies were started in their intended modes by .ic, so at a 50 ps largest step the figure moved by a millivolt with any small change of the start. With the .ic start, ss gave 0.58 mV at 50 ps, 0.17 mV at 25 ps and 0.02 mV at 40 ps, and at 40 ps tt and ff gave 0.20 and 0.10 mV, 0.2 and 1.2 ps. The deck now starts die A in drive and die B in odt by .ic and takes a 40 ps largest step; the strobe run took 76 to 111 CPU s at the three corners, run four at a time, against 99 and 122 s at tt and ff before (own ngspice runs of the testbench's strobe decks from the model bench's run folders, schematic).
