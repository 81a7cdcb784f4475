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

## Second round of cuts

The model bench cost 563.8, 512.1 and 654.0 CPU s at tt, ss and ff (model_bench_cpu_s, `signoff sim` runs of the model bench, schematic, the three corners side by side) against the plan's 250 CPU s a run. Each deck was then profiled again in copies of those run folders and changed where its tables held. Every change below was checked at all three corners against the tables and figures of those runs.

| Deck | Change | Largest change in its table or figures |
|---|---|---|
| leg_table.sp | the 64 codes of the single legs as one transient, each code held for a 1 ms slot by B-sources without breakpoints and read at the end of its hold; one tx_drv measured with its pull-ups on and then with its pull-downs on, in place of two; device bypass; reltol 1e-4 | leg_table.dat 0.0002 ohm (5e-5 %), legtable's figures and the six driver figures unchanged |
| zq_cal.sp | charge tolerance of 0.1 fC (chgtol 1e-13), which lets the step grow sooner after each zq_clk edge and saves about a quarter of the time points | zq.dat, both codes and the spares unchanged, zq_offset_mv 0.03 mV, zq_settle_ns one 1 ns sample at ss and ff |
| path.sp | node sets on the logic, latch and bias nodes of both receivers, so that the direct Newton solve converges in 42 to 50 iterations in place of 87 to 1,119 | every printed figure unchanged |
| slicer.sp | node sets on the front end for both operating points (76 to 97 iterations in place of 87 to 557), KLU in place of the default sparse solver | slicer.dat 0.08 ps, no row to or from undecided |
| pulse.sp | the zero level's operating point straight to gmin stepping, because its direct solve failed at every corner; the step limit lifted to a fiftieth of the run once the edges and their first reflections have passed at 5 ns | pulse.dat 0.8 mV at ss (victim, rising edge), 0.13 and 0.27 mV at tt and ff; far_one_v, far_zero_v and the codes unchanged |
| duty.sp | the ladder trials at the balance code aimed just past the trip that the filter difference at the decision predicts, and stopped once two decisions that differ lie within 0.0008 UI, so two or three trials in place of five | duty.dat and dqs_balance_code unchanged, trip_offset_ui 0.0003 UI at ss and 0.0006 UI at ff |

The same bench with the new decks printed model_bench_cpu_s of 471.9, 429.9 and 544.7 CPU s at tt, ss and ff (own `signoff sim` runs, schematic, the three corners side by side). Its step times at tt, ss and ff were:

| Step | CPU s at tt, ss, ff |
|---|---|
| legs | 10.6, 9.4, 10.7 |
| zq | 44.4, 44.9, 46.6 |
| pulse | 137.3, 127.7, 187.5 |
| duty (legs, strobe run, sweep) | 198.9, 170.3, 211.9 |
| path | 38.6, 36.9, 37.2 |
| slicer | 19.5, 17.4, 19.6 |
| taps, noise and threshold | 21.3, 22.3, 30.0 |

The codes, the tables and every figure that the model reads moved by no more than the table above gives, and the model's figures by at most 0.23 mV of margin and 0.008 UI of sampling offset (tt, ss and ff against the runs before).

The bench stays at about twice the plan's 250 CPU s. What is left is set by the decks' own accuracy. The pulse deck holds about 5,200 kit transistors, whose expansion and parsing alone take 59 to 93 CPU s, and its tables move by more than 1 mV under any change of the time points on its edges: on the strobe line alone a 10 ps step limit moved the strobe column by 12.8 mV from the 40 ps one, so the 40 ps tables carry that much step error, and any split of the deck or other path to its operating points moves them by more than that tolerance. The duty rows move by about 0.006 UI for each millivolt that the recorded strobe period moves, and the 20 ns recording is not settled to that degree either: at tt the high time still moves 1.2 ps a period at its end, and at ss a 40 ns run lies 0.5 to 0.7 mV lower. zq_cal needs both zq_clk edges for each of its 212 comparisons, and path.sp runs its five trials at a 10 ps limit. In path.sp and slicer.sp most of each iteration goes to the static Vref ladder, which the decks must keep as the front end's reference source (slicer deck's transient: 13.6 s of load time with the ladder against 2.6 s with a source in its place, a probe deck not kept). A deck with a coarser step or a shorter recording would need its tables re-based on a convergence run first, not compared with the 40 ps tables.

## Attempts of the second round that were not kept

| Deck | Attempt | Result |
|---|---|---|
| pulse.sp | strobe line in its own deck, every clock, mux and pre-driver kept as clock loads | 24.8 CPU s at tt with the limit lifted at 5 ns, but the strobe column moved by 5.8 mV |
| pulse.sp | victim and crosstalk lines without the strobe line | 69.9 CPU s at tt, about 95 s with the strobe deck, victim column moved by 1.8 mV |
| pulse.sp | transient's operating point also straight to gmin stepping | 98 CPU s at tt, but the ss tables moved by 1.1 mV |
| pulse.sp | zero level's operating point by source stepping | clean levels at ff but with the two dies' modes swapped (far_zero_v 0.930 V) |
| pulse.sp | zero level with gminfactor 3, or with a larger itl1 | far_zero_v 1.046 V with the pre-drivers at mid-rail, or the direct solve still failing after 2,013 iterations |
| leg_table.sp | code sweep with pulse sources and 1 ns slots, or with 1 us slots | entries up to 0.87 % and 0.05 % away from their operating points |
| zq_cal.sp | codes and zq_clk from B-sources without breakpoints | 32,199 iterations against about 25,000, one decision and the pad levels (up to 4.9 mV) changed |
| zq_cal.sp | chgtol 3e-13 and 1e-12 | zq_settle_ns moved by 6 and 51 ns, pad levels by 0.27 mV |
| zq_cal.sp | a search for each sign change in place of the full sweeps | not run, because zq.dat would then hold decisions that were not measured and the zq_cal rows on sign changes would be met by construction |
| path.sp | device bypass, also with vntol 1e-4 | load time unchanged, data_delay_ps moved by up to 0.8 ps |
| slicer.sp | largest step of 30 or 40 ps, device bypass, or chgtol 1e-13 | rows moved by 3.5, 5.7, 1.05 and 0.26 ps at tt |
| duty.sp | device bypass, alone or with source stepping | no measurable saving, and at ff one code's operating point fell to a wrong state or its error changed sign |
| duty.sp | duty_clk edge one period earlier, or the whole trial one period earlier | trip_offset_ui moved by 0.0013 UI at ss, or the code 0 row by 0.0093 UI |
| duty.sp | 30 ps step limit | trip_offset_ui moved by 0.0018 UI at tt |
| duty.sp | every trial in one transient | rx_vref_dqs settles over tens of nanoseconds after a code change (1.2024 V against 1.3009 V one trial after the change from code 0 to 21), so each trial keeps its own operating point |
| duty_strobe.sp | line current preset held until die A's first low drive, 10 ns run | 39.6 CPU s at ss against 81.2, but its last period lay 1.6 mV (high) and 1.3 mV (low) below the 20 ns run and was still rising, and at ff the levels still fell 0.12 mV a period at 20 ns |

Every figure of these two tables comes from own ngspice runs of the decks in copies of the model bench's run folders at each corner (schematic), on a machine shared with other runs, where the same deck took up to 30 % longer at one time than at another.

## Zero level of the crosstalk line at ff

The pulse deck's zero-level operating point at ff is not a valid state, before the cuts as after them. True gmin stepping ends on a point where the bench inverters with 1.89 V at their inputs sit at 0.71 V, the crosstalk line's pre-driver outputs at 0.98 and 0.11 V and both of its pads at about 0.9695 V, where at tt the near pad lies 36 mV below the far one. Source stepping on that line alone gives clean levels with the two dies' modes swapped, so the intended state has far_zero_v near 0.968 V (1.4 mV lower) and near_zero_v near 0.930 V (40 mV lower). near_zero_v sets the thresholds of the victim's edge measures, so tx_edge_ps and the aggressor's placement at ff rest on it too. Node sets on every logic node of the line give the intended state at tt in 31 iterations but not at ff, and the deck's own checks (near pad below 0.75 VDDQ, far zero below far one) pass the wrong state. It stays open (signoff/pending, pulse_zero_ff).

The node sets of the path and slicer decks named the receivers' inner nodes by their schematic hierarchy (xfe.xlevel.cmpa and the like). The drawn rx_frontend and rx_strobe are simulated from flat extracted netlists, whose nets carry the flattened names (xlevel_cmpa), so the node sets now use those. ngspice passes over a node set on a node that does not exist, so a schematic run (`signoff sim --schematic`) keeps only the node sets on the ports' nets.
