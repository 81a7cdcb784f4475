# tayra-stack

tayra-stack is a bidirectional DQ slice and its forwarded strobe for a stacked-die DRAM package, on SKY130 at 1.8 V ±5% from 0 to 105 °C. It carries 1.6 Gb/s per pin with pseudo-open-drain signalling between a logic die and a memory die bonded above it. Both dies carry the same slice. The transmitting die drives with seven 240 ohm pull-down and seven 240 ohm pull-up legs trimmed by six-bit ZQ codes, and the receiving die turns on the same pull-up legs as its 34 ohm termination to VDDQ. The receiver compares its pad against a trained reference in a two-stage pre-amplifier and samples it with two StrongARM slicers, one on each edge of the forwarded strobe. The strobe receiver has its own reference ladder, trained on the strobe's duty by rx_duty. Both receivers are drawn in Magic from the kit's device generators, from one layout of their shared amplifier chain, and every bench simulates them from their extracted netlists (doc/plots/layout.png shows rx_frontend). On each die the training logic calibrates both leg sets against a 240 ohm RZQ through zq_cal, finds the strobe threshold and searches the Vref of both directions on PRBS7, and the link model runs that logic over eight DQ and the strobe on figures that ngspice measures at the same corner.

```
 die A (drive)                                   package                                  die B (receive, odt)
 d[7:0] @200M -> tx_ser8 -> tx_predrv -> tx_drv -+- io_esd - pad - bond - coupled trace - bond - pad - io_esd -+- tx_drv (pull-ups on, 34 ohm)
 clk800 I, clk400, clk200  (8:1 latch muxes)     |                    two neighbours                           +- rx_frontend: rx_preamp -> rx_level -> buffers -> slicer_e, slicer_o -> q_e, q_o
                                                 |                                                             |                ^ vref from rx_vref (vref_code)
 clk800 Q -> tx_latch_mux -> tx_predrv -> tx_drv - DQS pad ------ a copy of the channel, quiet neighbours ----- DQS pad -> rx_strobe -> clock buffers -> clk_e, clk_o (eight slices) -> rx_duty -> duty_hi
                                                                                                                               ^ vref from rx_vref_dqs (dqs_vref_code)
 RZQ 240 ohm -> zq_cal (replica legs, comparator) -> zq_cmp            each die: tayra_logic (ZQ loop, strobe and Vref search, PRBS7, receive FIFO, APB registers)
```

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of revision 1614dd2, with the locked limits beside it and an empty HOME, on the 8-core machine with signoff running three jobs. It took 23.7 minutes of wall time and 72.6 CPU minutes (user 4,214.7 s and system 141.3 s under /usr/bin/time), against the 200 CPU minutes allowed and the 30 minutes of wall time aimed for. signoff/rx_frontend.toml ended in SIGNOFF PASS: DRC, LVS and extraction of both drawn receivers, fe_resolve_mm, the pad capacitance row and the layout fault (layout_slicer_clocks_crossed, caught by LVS). signoff/tayra.toml ended in SIGNOFF OPEN, which is not a sign-off: its spec group met 41 of 49 items, the 7 rows of the flow and the IBIS view are not built, and fe_skew is missed, each in signoff/pending. Its faults group caught all three of its planted faults (leg_finger_code_bit in the zq bench, logic_ones_over_128 and vref_taps_crossed).

| Row | Limit | Result | Source |
|---|---|---|---|
| PRBS7 errors at tt, both neighbours inverted | 0 in at least 254 bits | 0 errors in 256 bits | lane, tt, extracted |
| PRBS7 errors at every corner | 0 in at least 254 bits | 0 in 256 bits at tt, ss and ff | lane, extracted |
| Far-pad eye height at ss | at least 300 mV | 461.5 mV (508.4 mV at tt, 547.0 mV at ff) | lane, extracted |
| Far-pad eye width at ss | at least 0.5 UI (stretch 0.6 UI) | 0.752 UI (0.834 UI at tt, 0.886 UI at ff) | lane, extracted |
| Energy at tt | at most 40 pJ/bit | 20.4 pJ/bit (driver, termination, receiver, an eighth of the strobe path with rx_duty) | lane, tt, extracted |
| Pull-up and pull-down impedance at 0.5 VDDQ on the codes the logic found | 30.6 to 37.4 ohm | 34.10 and 34.54 ohm at tt (codes 28, 25), 34.02 and 34.17 at ss (44, 54), 33.86 and 34.05 at ff (15, 12) | zq bench: transistor driver at the codes the logic found on the model's ZQ tables, schematic |
| Training time from reset | at most 40 us | 36.55 us at every corner (fixed schedule) | model bench on each corner's tables |
| Open RZQ flag and its time | flag set, within 40 us | flag at 6.42 us at every corner | model bench |
| Model eye height against transistors | within 20 % | 4.3 % at tt, 6.8 % at ss, 2.9 % at ff | lane against the model on the same 256 bits, extracted |
| Vref margin to the 1e-12 contour (stretch) | at least 60 mV | 204, 177 and 230 mV at tt, ss and ff (estimate, with 2 ps rms clock jitter, the front end's offset sigma of 4.98 to 5.10 mV and the pre-amplifier's noise) | model bench, on tables of the extracted receivers |
| Vref lowest and highest tap | at most 55.0 %, at least 90.0 % | 54.80 %, 90.40 % at tt, ss and ff | vref, schematic |
| Vref step, largest and smallest | at most 12 mV, at least 1 mV | 10.68 mV at ff, 9.66 mV at ss; 10.35 and 9.96 mV over 20 mismatch samples at tt | vref, schematic |
| Resolve of +-40 mV at the pad, each level held for two UI and reaching the slicer inputs 250 ps before the clock | at most 250 ps | 157, 229 and 116 ps at tt, ss and ff; 225.8 to 235.6 ps over 30 mismatch samples at ss, no wrong decision (the same figures are fe_resolve_mm of signoff/rx_frontend.toml). A +-40 mV level in one-UI bits, centre-aligned with the strobe at the pads, reaches the slicer inputs at the clock and fails the 250 ps at ss (a run outside the testbenches, doc/rx.md, section Results) | resolve, extracted |
| Front-end pad capacitance at 800 MHz, pad at Vref (plan, row of signoff/rx_frontend.toml) | at most 30 fF | 20.2, 19.9 and 20.3 fF at tt, ss and ff | fe_pad_cap, extracted |
| DRC, LVS and extraction of rx_frontend and rx_strobe | no violation, a match | clean in the kit's KLayout deck and Magic's full rules, netgen match, 501 and 240 fF of wiring, 5,117 and 2,848 um2 | signoff/rx_frontend.toml, layout |
| Trace loss, far-end crosstalk, pulse against inverse FFT at 800 MHz | 4.0 to 4.4 dB, -20.0 to -19.0 dB, at most 3 % | 4.198 dB, -19.53 dB, 0.0075 % | channel, channel model |
| Logic bench failures and cases, unknown outputs after reset | 0, at least 6, 0 | 0 failures in 22 cases, 0 unknown outputs | logic bench (Verilator testbench around the model on tables the model bench measured at tt, ss and ff, Icarus reset test) |
| zq_cal offset, sign changes, open RZQ | within 5 mV, one change in each phase, none open | 0.06 to 0.84 mV, one change in each phase, none with RZQ open | zq_cal, schematic |
| rx_vref_dqs steps | at least 1 mV, at most 6 mV | 4.89 to 5.40 mV | vref_dqs, schematic |
| rx_duty offset over 30 mismatch samples at tt | within 0.01 UI | -0.0029 to +0.0021 UI | duty_offset, schematic |
| io_esd capacitance beside the pad | at most 80 fF | 71.99 fF at ss (58.8 at tt, 49.7 at ff) | pad_cap, schematic |
| Front-end dead band, Vref at 55, 75 and 90 % | at most 2 mV | 0.19, 0.30 and 0.48 mV at tt, ss and ff | threshold bench, slow pad ramps in both directions, extracted |
| Front-end rise-to-fall skew on far-pad edges | within 10 ps | -41.3, -49.7 and -34.2 ps at tt, ss and ff, missed (signoff/pending, fe_skew) | threshold bench, extracted |
| Front-end threshold over 30 mismatch samples at ss | within 18 mV | -12.0 to +12.0 mV | threshold bench, extracted |
| Input-pair headroom of rx_preamp and rx_level at ss | at least 100 mV | 169.2 mV, and 152.2 mV at the worst of 30 mismatch samples | threshold bench, extracted |
| Strobe duty error on the trained dqs_vref_code (plan) | at most 0.05 UI | 0.056, 0.022 and 0.053 UI at tt, ss and ff (codes 43, 48 and 36), missed at tt and ff (signoff/pending, strobe_duty) | lane, extracted |
| Sampling margin to the nearer eye edge (plan) | at least 0.1 UI | 0.341, 0.357 and 0.332 UI at tt, ss and ff; the model's sampling offset differs from the lane's by 0.011, -0.024 and -0.014 UI | lane and model, extracted |
| Lane cost (plan) | at most 5 CPU s a compared bit | 2.57, 2.22 and 2.55 CPU s a bit at tt, ss and ff for the lane's ngspice run, one segment a corner; 5.15, 4.55 and 5.35 in the run of 2625481, whose CI took 2.3 times the CPU time, so it stays open (signoff/pending, lane_cost) | lane, extracted |
| Characterisation (plan) | at most 250 CPU s a run | 213, 173 and 238 CPU s in the lane's model stage and 197, 162 and 227 CPU s in the model bench at tt, ss and ff; 546 to 616 and 456 to 584 CPU s in the run of 2625481, so it stays open (signoff/pending, characterisation_cpu) | model bench and lane, model_bench_cpu_s and model_stage_cpu_s |
| Model speed | | 2.23 to 2.88 million simulated bits a CPU second over eight DQ and both dies | model bench, model_bits_per_cpu_s |

Every figure above comes from that run, and the commits after it change only the README, the pending list and the documents in doc/. "Extracted" means that the benches hold rx_frontend and rx_strobe as the netlists that signoff extracts from their drawn layouts (wiring capacitance only), with every other block from its schematic. "Schematic" means the hand-written transistor netlists of spice/ alone, simulated in ngspice 45 on the kit's models, and "model" the link model of model/ around the Verilated logic of rtl/, on tables that the model bench measured at the same corner. Only the two receivers are drawn. The flow and the IBIS view are not built, so their rows stand in [signoff/pending](signoff/pending) with every other open item.

The front end's offset spread is measured and modelled apart. Over the threshold bench's 30 mismatch samples at ss the threshold (the worst of both slicers and both ramp directions) had a standard deviation of 7.3 mV and the centre between the comparators' trip points one of 5.7 mV. The model bench computes the offset sigma from each input pair's mismatch in its kit wrapper and the stage gains, and gave 4.98, 5.01 and 5.10 mV at tt, ss and ff (fe_sigma_mv). The formula counts the input pairs alone, so it lies below the measured spread (Link model notes, section Front-end offset against the mismatch run).

### CI time

| CI item | Plan's budget, CPU min | This run, CPU min |
|---|---|---|
| build, unit tests, model tests, both layouts and signoff's own work | 8 | 3.3 |
| lane, 3 corners (model stage and transistor lane) | 71 | 43.7 |
| model bench, 3 corners | 14 | 9.8 |
| zq bench, 3 corners, and the leg fault's three reruns of it | 12 | 2.6 |
| resolve and threshold with their 30-sample runs, vref with its 20, vref_dqs, duty_offset with its 30, zq_cal, channel, pad_cap and the Vref fault | 30 | 10.1 |
| logic bench and its fault | 3 | 1.1 |
| rx_frontend's configuration (resolve over 30 samples at ss and the pad capacitance; DRC, LVS, extraction and the layout fault are in the first line) | 15 | 2.0 |
| turnaround, flow, IBIS | 40 | not built |
| total | 193 | 72.6 |

The bench lines are the sums of the cpu_s that each run printed, and the first line is the rest of the total under /usr/bin/time. Every circuit figure of this run is the same as in the run of revision 2625481 (56.3 minutes, 170.3 CPU minutes), which took 2.3 times the CPU time for the same work, and the lane then took 95.7 CPU minutes against its line of 71 and the model bench 26.0 against 14. The CPU budgets therefore hold in this run but not in that one, and the lane cost, the characterisation and the zq_cal deck stay open in signoff/pending. With the three items not yet built at their budgets, this run's CI would take about 113 CPU minutes, and that of 2625481 about 210. The wall time is set by the three lanes, which take about 15 minutes each side by side; signoff runs three jobs, because each lane segment and each pulse deck holds 3.4 to 3.8 GB.

## Set-up and use

The project needs the machine's own tools: `signoff` (the project's sign-off command), ngspice 45, Magic and netgen, the SKY130 kit under `$PDK_ROOT` (sky130A), Verilator, Icarus Verilog, the machine's Yosys with read_slang built in, g++, GNU make and python3. The layout plot needs the machine's python with the klayout module, named by `$PYTHON_EXE`. The plot targets run the scripts of doc/plots with /usr/bin/python3, because Debian's apt package python3-matplotlib serves that interpreter alone and the python3 first on PATH may be another. Run as root they install the package when matplotlib is missing, and otherwise they stop with a message that names it. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | builds the tools and the model and draws the receivers, then runs the lane bench at typical: the model stage trains the logic on the link model, and the whole transistor lane runs on the codes it found, printing its progress and then its figures |
| `make test` | builds everything and draws both receivers, runs the unit tests of the tools and the model, then `signoff run signoff/rx_frontend.toml` and `signoff run signoff/tayra.toml`, and prints signoff/pending |
| `make layout` | draws rx_frontend and rx_strobe in Magic into build/gds |
| `make layout_plot` | renders doc/plots/layout.png from the drawn rx_frontend |
| `make unit` | the unit tests of the measurement and generator tools alone |
| `make model-test` | the unit tests of the link model |
| `make model-speed` | the model on one corner folder, printing its simulated bits per CPU second (a benchmark, not a test) |
| `make crossed` | each block's shortest testbench at the crossed corners, outside CI (doc/crossed.md) |
| `make bias` | the resolve, threshold and skew decks at 0.8 and 1.2 times the receiver's bias at ss and ff, outside CI (doc/rx.md) |
| `make channel` | regenerates channel/chan_pkg.spice from its generator |
| `make plots`, `make model-plots` | redraw the plots in doc/plots from the last runs |

signoff passes nothing from a command bench to the terminal while it runs. It keeps the bench's standard output and standard error in the run folder's command.log and reads the figures from the `name = value` lines there when the bench ends. The lane and model scripts therefore write progress lines to standard error, each with the time and without an equals sign: every characterisation step of the model stage, the training on the link model, the levels and timing decks, and every minute the simulated time that ngspice has reached in each lane segment. `make lane` follows build/signoff/tayra.sim.lane/spec/lane/tt/command.log while the bench runs and prints every line of it except the figures, which signoff prints at the end. In any other run the same lines can be followed with `tail -f` on the bench's command.log.

`.ci/run` installs the packages that the build uses and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written ngspice subcircuit a block |
| spice/top/ | the slice, the strobe transmitter and receiver, the clock load of eight slices and the two-die lane |
| layout/ | the Magic scripts of the two drawn receivers and the layout plot script |
| channel/ | the generated package channel |
| benches/ | the ngspice decks, the lane and model bench scripts, and the crossed-corner configuration |
| rtl/ | the training logic in SystemVerilog |
| tb/ | the logic's reset test in Icarus and its testbench around the link model |
| model/ | the link model in C++, its tests and make rules |
| tools/ | C++ tools: channel generator, lane stimulus, lane measurement, post-processors |
| tests/ | unit tests, test cases and the planted faults |
| signoff/ | the sign-off configurations (the slice, and the drawn receivers), the locked limits and the pending list |
| doc/ | block pages, the logic and model pages, the design review, design notes and plots |
