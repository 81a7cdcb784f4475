# Strobe threshold training (rx_vref_dqs and rx_duty)

The far-pad strobe is not symmetric about the DQ threshold. Its rising edge is pulled by die A's pull-up legs and die B's termination together, and its falling edge by the pull-down alone, so its high and low times are equal only near 79 % of VDDQ, and its duty moves by about 2 ps for every millivolt of threshold. The strobe receiver therefore has its own reference ladder, rx_vref_dqs, and its threshold is trained on the strobe itself. rx_duty low-pass filters clk_e and clk_o at the slicer end of the clock wires and compares the two averages on a logic clock. Its output duty_hi is high while clk_e is high for longer than clk_o. Before each Vref search the logic bisects dqs_vref_code on duty_hi.

A duty error of e UI, defined as the high time of clk_e less the high time of clk_o over two UI, moves the filtered difference by e times VDD. Raising the code raises the threshold, which shortens the high time of clk_e, so duty_hi is high below the balance code and low above it.

## Strobe reference ladder

rx_vref_dqs is a string of 350 identical res_high_po_5p73 units, 5 um long, the unit of rx_vref. Tap k (code k) is the node 245 + k units above vss, so the 64 taps run from 245/350 (70.0 %) to 308/350 (88.0 %) of VDDQ in steps of 1/350 (0.286 %, 5.1 mV at 1.8 V). The step is half that of rx_vref, because a search on the sign of duty_hi ends anywhere within a whole step of the balance. The decoder and the decoupling are those of rx_vref: a two-level transmission-gate decoder on vddq, and 1.1 pF of MIM capacitance, 0.8 pF to vddq and 0.3 pF to vss. At 70 to 88 % of VDDQ the pfet of each pass gate carries the current, as in rx_vref.

| Port | Direction | Meaning |
|---|---|---|
| code0 to code5 | in | dqs_vref_code, code0 the LSB, CMOS levels between vss and vddq |
| vddq, vss | supply | top and bottom of the string, and the decoder supply |
| vref | out | selected tap, for the gate of rx_strobe's pre-amplifier (about 20 kohm source resistance at the mid code) |

benches/vref_dqs.sp sets every code in turn and writes vref_dqs.dat (columns code, vref, vddq), which build/bin/vrefsteps reads. It then steps the code from the mid code 32 to 16 and back, the first step of the search, with vref loaded by 25 fF, and gives the time to settle within 1 mV.

| Figure | tt | ss | ff |
|---|---|---|---|
| low_pct (%) | 70.000 | 70.001 | 70.000 |
| high_pct (%) | 88.000 | 88.001 | 88.000 |
| step_max_mv (mV) | 5.143 | 4.887 | 5.400 |
| step_min_mv (mV) | 5.143 | 4.885 | 5.400 |
| iddq_max_ua (uA) | 14.5 | 11.7 | 17.9 |
| search_step_mv, code 32 to 16 (mV) | 82.3 | 78.1 | 86.4 |
| settle_fall_ns, settle_rise_ns (ns) | 203, 181 | 263, 237 | 153, 137 |

These are from the schematic in `signoff sim build/cfg/duty.toml vref_dqs` at each corner. No mismatch run of the ladder has been made. The 400 ns that the logic allows each search step covers the ladder's 263 ns at ss and the filters' settling that follows it. At the crossed corners the same testbench gave settling times of 253 and 226 ns at ss, 1.71 V and 0 °C, the slowest crossing, and every step between 4.885 and 5.400 mV (Crossed corners page). The decoder's standard switch pfets, which were too slow in rx_vref at that crossing, stay well above threshold here because the taps lie above 0.7 VDDQ.

## Duty detector

| Port | Direction | Meaning |
|---|---|---|
| clk_e, clk_o | in | strobe clocks, tapped at the slicer end of the clock wires |
| clk | in | duty_clk from the logic, the comparator decides on its rising edge |
| vdd, vss | supply | rx_duty's own supply |
| duty_hi | out | high while clk_e is high for longer than clk_o, held between decisions |

Each clock feeds two RC sections of res_high_po and MIM: 25 kohm and 400 fF (10 ns), then 100 kohm and 72 fF plus the pre-amplifier gate (about 10 ns). The second section has four times the impedance of the first, so the poles lie near 16 and 6 ns and a step settles to 0.001 UI in about 100 ns. The two sections leave a ripple near 0.1 % of VDD at 800 MHz, where one section would leave about 3 %. The comparator clock is locked to the strobe, so that ripple would not average out over decisions.

The filtered clocks sit near VDD/2 and drive a static NMOS pair (4/2 um each, for an offset sigma near 3 mV) with 200 kohm loads and a 40 kohm tail resistor, about 5 uA in all, a gain near 14 and outputs near 1.3 V. Because the pre-amplifier is static, the latch kicks nothing back into the filters. A rx_slicer clocked by a buffered duty_clk decides, each of its outputs drives one identical inverter pair, and a rx_srlatch behind the pairs holds duty_hi while the slicer precharges. The inverter pairs give the slicer equal loads, because the hold latch's two inputs differ and once outweighed small inputs.

The input load on each strobe clock is 2.6 fF at 800 MHz, of which 2 fF is the estimated tap wire, in parallel with 24.9 kohm to the filter (benches/duty_load.sp at tt). The resistive load draws about 36 uA from the clock buffer while the clock is high and lowers its high level by a few millivolts, equally on both phases.

### Comparator clock

The logic must provide duty_clk as clk100 divided by eight (12.5 MHz, 40 ns high), free-running while dqs_vref_code is searched. The comparator has decided 0.9 ns after each rising edge in every trial of the testbench, where duty_hi is read, and it stays valid until the next rising edge. The logic changes dqs_vref_code on a rising edge of duty_clk and uses the decision of the fifth rising edge after it, 400 ns later, once duty_hi has passed its synchroniser. In that time the ladder settles the largest search step (16 codes) to 1 mV at ss and the filters follow it within about 100 ns. A slower duty_clk also serves if each step still ends on a rising edge at least 400 ns after the code change.

## Duty testbench

benches/duty.sh runs three decks at one corner or mismatch sample, each through ngspice with the corner's header and netlist:

1. A bisection of one pull-up and one pull-down leg at 0.5 VDDQ picks the corner's ZQ codes with the lane's end-code rule.
2. benches/duty_strobe.sp runs die A's DQS transmitter into the package copy with quiet terminated neighbours, die B's DQS transmitter in odt and rx_strobe with its eight-slice loads at the far pad, for 28 ns. It writes the last period of the far pad to strobe.dat. The run fails when the last two periods still differ by more than 1 mV in level or 6 ps in high time.
3. benches/duty.sp replays that period, repeated, through 18 ohm (the termination beside the trace) into rx_strobe with rx_vref_dqs, the eight-slice loads and rx_duty on a duty_clk source through 50 ohm and a kit inverter. It measures the duty at codes 0, 21, 42 and 63, bisects the codes between the pair whose duty changes sign, and then moves the ladder supply at the balance code until two trials whose decisions differ lie within 0.0008 UI of duty error, aiming each trial just past the trip that the filter difference at the decision predicts (two or three trials).

Each trial is one transient from its own operating point, so the ladder starts settled at the trial's code. The clocks settle within 1.5 ns, and the duty is taken from the edges of one period at VDD/2. The filter nodes are held at VDD/2 until the clock averages are known, then at those averages until the first section crosses its average, and are then let go. duty_clk rises 7.5 ns into the trial, about 3 ns after the averages are applied. A 60 ns check at tt (code 32) showed the filtered difference within 1 mV of the held value at the decision and drifting by 2.6 mV (0.0014 UI) over the next 50 ns as the receive side settled, so the table and the decisions carry that much of an early-time bias, in the same direction.

The testbench writes duty.dat with the columns code, duty_error_ui and duty_hi, one row for each code visited at the nominal ladder supply (eight or nine rows), in code order. duty_error_ui is positive when clk_e is high longer than clk_o.

| Figure | Meaning |
|---|---|
| dqs_balance_code | code nearest zero duty error among those visited |
| balance_duty_error_ui | duty error at that code |
| trip_offset_ui | duty error at which duty_hi changes, the middle of the bracket below |
| trip_bracket_ui | largest duty decided low to smallest decided high, negative if the decisions contradict each other |
| ripple_ui | peak-to-peak filtered difference over the last strobe period before the decision, as a share of VDD, which bounds the ripple and what is left of the release together |
| table_rows, duty_trials | rows of duty.dat and transients run |
| pu_code, pd_code | ZQ codes of the corner |
| far_high_v, far_low_v | far-pad strobe levels |
| level_drift_mv, high_drift_ps | change of the far-pad strobe over its last period |
| duty_cpu_s | CPU seconds of the three ngspice runs |

## Results

All figures are from the schematics with estimated wire loads, by `signoff sim build/cfg/duty.toml duty` at each corner (tt, ss and ff side by side) and over two fixed-seed mismatch samples at tt (seed 1), before rx_level's output pfets went from 3 to 4 um and before the replay and cost changes of the testbench.

| Figure | tt | ss | ff | tt, mismatch sample 1 | tt, mismatch sample 2 |
|---|---|---|---|---|---|
| dqs_balance_code | 34 | 39 | 29 | 33 | 35 |
| balance_duty_error_ui | +0.0025 | +0.0039 | -0.0026 | -0.0032 | +0.0006 |
| trip_offset_ui | -0.0003 | -0.0004 | -0.0006 | -0.0005 | +0.0028 |
| trip_bracket_ui | 0.0006 | 0.0007 | 0.0006 | 0.0006 | 0.0006 |
| ripple_ui | 0.0059 | 0.0075 | 0.0040 | 0.0053 | 0.0057 |
| table_rows, duty_trials | 9, 14 | 8, 13 | 8, 13 | 8, 13 | 9, 14 |
| pu_code, pd_code | 26, 23 | 40, 49 | 13, 10 | 27, 24 | 26, 23 |
| far_high_v, far_low_v (V) | 1.697, 1.070 | 1.621, 1.028 | 1.776, 1.107 | 1.695, 1.067 | 1.695, 1.066 |
| duty_cpu_s | 454 | 403 | 453 | 419 | 447 |

The ten-sample mismatch run at tt came after those changes (`signoff sim benches/blocks.toml duty --corner tt --samples 10`, schematic, fixed seeds). Over the ten samples:

| Figure | Lowest | Highest | Sigma |
|---|---|---|---|
| dqs_balance_code | 37 | 43 | 1.81 |
| balance_duty_error_ui | -0.0041 | +0.0042 | 0.0030 |
| trip_offset_ui | -0.0036 | +0.0039 | 0.0022 |
| ripple_ui | 0.0067 | 0.0091 | 0.0008 |
| pu_code, pd_code | 25, 22 | 27, 24 | |
| duty_cpu_s | 180 | 206 | |

The duty falls by about 0.009 UI a code near the balance at every corner (0.0088 UI from code 33 to 34 at tt). ripple_ui includes what is left of the release and is an upper bound on the ripple that the comparator sees. In the 60 ns check at tt the filtered difference at 55 ns lay 0.25 mV from its average over the strobe period before, so the ripple itself is far smaller than ripple_ui.

benches/duty_offset.sp holds rx_duty's inputs at dc about VDD/2 and bisects their difference, so it gives the comparator's own offset without the strobe. It found the offset within 0.01 mV of zero at tt, ss and ff on nominal devices, and over 30 fixed-seed mismatch samples at tt a mean of -1.1 mV and a sigma of 2.8 mV (0.0016 UI), from -8.4 to +6.4 mV. Over 30 fixed-seed mismatch samples at the crossings it gave -0.0052 to +0.0042 UI (sigma 0.0019 UI) at ss, 1.71 V and 0 °C, and -0.0055 to +0.0042 UI (sigma 0.0019 UI) at ff, 1.71 V and 105 °C, inside the ±0.01 UI of the duty_offset_mm row.

The trained threshold lands within one code of the trip point, so the duty error left after training is at most the trip offset plus one code of duty, about 0.010 UI at each corner here. With a comparator offset of three sigma (0.005 UI) and the 0.01 UI allowed between the filter taps and the slicers, the strobe duty after training stays near 0.025 UI against the 0.05 UI budget.

## Cost

A sample took 400 to 460 CPU seconds in the runs of the first table and 180 to 206 CPU seconds in the ten-sample run, still far above the 30 s aimed for. The transmitters of both dies hold over 1,200 transistors and cost about 5 CPU seconds a ns of strobe, and the far-pad strobe needs 28 ns to become periodic, so the recording alone takes about 100 to 140 s. On the receive side the 296 static transistors of the ladder's decoder take most of each trial. The design notes of the duty detector record the steps that brought a sample down from tens of CPU minutes.
