# Block characterisation for the link model

The link model does not simulate transistors. At each corner it reads the line's pulse responses, the receive path delays, the pre-amplifier noise and the slicer's clock to output from four ngspice testbenches on the transistor blocks, and places its sampler from the measured delays. Each testbench writes its tables with `wrdata` (`wr_singlescale` and `wr_vecnames` set) into its run folder, prints its figures as `name = value` lines and copies the agreed figures into figures.txt. All results below are from the schematics with estimated wire loads.

| Testbench | Tables | Figures |
|---|---|---|
| benches/pulse.sp | pulse.dat (time, victim, crosstalk, strobe) | far_one_v, far_zero_v, pu_code, pd_code, pulse_peak_mv, crosstalk_peak_mv, strobe_peak_mv, tx_edge_ps |
| benches/path.sp | none | data_delay_ps, clock_delay_ps, aperture_ps, each with its _rise_ps and _fall_ps |
| benches/noise.sp | none | preamp_noise_mv, noise_band_low_hz, noise_band_high_hz, preamp_gain, preamp_bw_ghz |
| benches/slicer.sp | slicer.dat (overdrive_mv, clk_to_q_ps) | clk_to_q_2mv_ps, clk_to_q_40mv_ps, clk_to_q_100mv_ps, slicer_wrong_decisions |

## Pulse responses

The testbench holds three lines side by side, each a chan_pkg with die A's tx_predrv and tx_drv at one end and die B's tx_predrv and tx_drv in odt at the other, with io_esd and 30 fF of receiver input on both pads. On the DQ line a tx_latch_mux, the last stage of tx_ser8, launches a zero on its d0 half from the clk800 pair, so the bit leaves exactly as an even bit of the serialiser does. On the DQS line a second tx_latch_mux on the clk800q pair launches a zero on its d1 half, as the strobe's low half-cycle leaves. Every bench clock and data input comes through 50 ohm and a kit inverter with 50 ps edges. The neighbours of the DQ and DQS lines are 34 ohm to VDDQ at each end. On the third line die A holds a one and neighbour 1 is a bench source behind 34 ohm, swinging from VDDQ to 0 V with the edge of die A's near pad (its 20 to 80 % fall over 0.6), terminated by 34 ohm to VDDQ at the far end.

The driver codes are the DC-sweep codes of the lane: the leg_table deck and the legtable tool at each corner, written into benches/pulse_codes.inc by benches/pulse_codes.sh. The include selects the corner by its supply, so the file must be written again whenever the legs change, and the deck cannot be swept in supply with `--at`.

| Corner | pu_code | pd_code |
|---|---|---|
| tt | 26 | 23 |
| ss | 40 | 49 |
| ff | 13 | 10 |

The control section runs in this order:

1. An operating point with every clock at its level at time zero and a zero on the data input of the third line's die A, which comes straight from a bench inverter. Its far pad is far_zero_v, and its near pad sets the mid level and edge of step 3.
2. The transient starts from the steady one on all three lines. The clock levels at time zero are chosen so that the state that the operating point reaches from an all-zero start is the right one: clk800 is high, which leaves the DQ mux on its d1 slave (a one) and every flip-flop on clk800 in odt, and clk800q is low, which leaves the DQS mux on its d1 slave and the flip-flops on clk800q in drive. Die B's pre-drivers on both lines run on clk800, and die A's DQ flip-flops take drive on the first clk800 rise with the pull-ups held on. The zero bits leave on both lines near 1.6 ns, after which the clocks stop, because the latches are static and a quiet transmitter lets the time step grow over the tail.
3. The transient pauses at 2.35 ns, once die A's near pad has fallen. The aggressor's zero bit is then placed one UI after the victim's, with its fall centred on the victim's near-pad crossing at the mid level and its edge time equal to the victim's, and the transient resumes to 18.2 ns.
4. Each column is interpolated onto a 5 ps grid that starts at its own launching edge and spans 25 UI (3126 rows). That edge is the rising clk800b crossing at VDD/2 for the DQ line, and the falling clk800q crossing for the DQS line. The crosstalk column starts one UI after the DQ launch.

Every column is the far pad less its own level at the start of the transient (far_one_v on the DQ line), so a zero bit reads negative.

| Column | Meaning |
|---|---|
| time | seconds after the launching clock edge |
| victim | far pad of the DQ line, neighbours quiet |
| crosstalk | far pad of the third line, which holds a one, for neighbour 1's zero bit |
| strobe | far pad of the DQS line |

The responses are not complete at 25 UI. The skin-effect cells of the channel have time constants near 8 ns, so the victim still reads about -1.3 mV at 25 UI at tt, and the sum of the victim column at one sample per UI reaches -0.813 V where the DC zero lies 0.875 V below the one. A model that builds long runs of equal bits from the table must add that remainder, or use far_zero_v for the settled level.

## Receive path delays

benches/path.sp drives the DQ and DQS pads of one tayra_dq_rx and one tayra_dqs_rx, whose clocks carry tayra_clock_load, the seven other slices on each phase and the clock wire. Both ladders sit at code 36 (75.1 % of VDDQ). Each pad is a bench source behind 17 ohm (34 ohm at each end of the line in parallel) with the 200 fF pad and io_esd, swinging between VDDQ and 0.51 VDDQ with 120 ps edges.

Each of five trials sends one DQS pulse and one DQ pulse. The rising DQ step is judged by slicer_e on the clk_e edge that the DQS rise makes, and the falling step by slicer_o on the clk_o edge that the DQS fall makes. The decision is read from the StrongARM outputs 300 ps after the clock edge. Both step times are bisected at once over 300 ps, which leaves each aperture within about 5 ps.

| Figure | Definition |
|---|---|
| data_delay_rise_ps, data_delay_fall_ps | DQ pad crossing its Vref to the crossing of data_p and data_n at the slicer inputs, in the last trial |
| clock_delay_rise_ps | DQS pad crossing its Vref upwards to clk_e crossing VDD/2 upwards |
| clock_delay_fall_ps | DQS pad crossing its Vref downwards to clk_o crossing VDD/2 upwards |
| aperture_rise_ps, aperture_fall_ps | data crossing less clock crossing at which the decision flips, rising data on slicer_e and falling data on slicer_o |
| data_delay_ps, clock_delay_ps, aperture_ps | mean of the rise and fall values |

A data crossing earlier than the clock crossing plus the aperture is sampled. Referred to the pads, a slicer therefore samples the DQ pad at the DQS pad crossing plus clock_delay_ps plus aperture_ps less data_delay_ps.

## Pre-amplifier noise

benches/noise.sp drives rx_preamp from a source behind 17 ohm with its DC level on the Vref of rx_vref at code 36, and loads it with rx_level, the aperture buffer and the data buffer as in rx_frontend. The output noise between preamp_p and preamp_n is integrated from 1 MHz to 20 GHz and divided by the gain at 1 MHz. Dividing the density by the gain at each frequency instead would count the band above the pre-amplifier's corner, which the slicer never sees. The figure includes the source resistor and the ladder. The deck does not set KLU, which breaks `.noise`.

## Slicer clock to output

benches/slicer.sp holds the pad of rx_frontend at Vref (rx_vref, code 36) plus or minus the overdrive, behind 17 ohm. The clocks come through 50 ohm, a bench inverter and rx_clkbuf with the eight-slice load, as in the resolve testbench. A short transient first finds the pad-to-data delay of the front end on a 100 mV step, and the clocks are then moved so that each level reaches the data pair 150 ps before its clk_e edge. The level's sign alternates so that every decision that resolves toggles q_e, with the overdrives taken from 100 mV down. clk_to_q_ps is the time from clk_e crossing VDD/2 upwards to q_e crossing VDD/2, the slower of the two signs. A decision that is wrong, or that does not toggle q_e within 600 ps, is written as 1000.

## Results

Each figure below comes from one `signoff sim` run of the testbench at the corner, on the schematics, with the ZQ codes above. The CPU seconds are user and system time of the whole run, model loading included, measured on a shared machine with a load average of 10 to 13 on 8 cores, so they carry tens of percent of scatter.

| Figure | tt | ss | ff |
|---|---|---|---|
| far_one_v (V) | 1.800 | 1.710 | 1.890 |
| far_zero_v (V) | 0.925 | 0.876 | 0.968 |
| pulse_peak_mv, at ps after the launch | 653.8, 1295 | 613.8, 1420 | 700.9, 1225 |
| strobe_peak_mv | 652.5 | 611.3 | 699.3 |
| crosstalk_peak_mv | 102.8 | 92.2 | 112.1 |
| victim at 25 UI (mV) | -1.31 | -1.19 | -1.43 |
| victim summed at one sample per UI (V) | -0.813 | -0.757 | -0.876 |
| far_zero_v less far_one_v (V) | -0.875 | -0.834 | -0.922 |
| tx_edge_ps | 95.2 | 124.2 | 79.3 |
| data_delay_ps (rise, fall) | 497.1 (485.4, 508.8) | 591.8 (582.0, 601.6) | 417.8 (406.3, 429.4) |
| clock_delay_ps (rise, fall) | 428.9 (416.4, 441.3) | 490.5 (480.0, 501.1) | 376.0 (363.6, 388.5) |
| aperture_ps (rise, fall) | 76.1 (74.4, 77.8) | 95.0 (88.5, 101.5) | 63.6 (57.3, 70.0) |
| preamp_noise_mv, 1 MHz to 20 GHz | 0.423 | 0.501 | 0.421 |
| preamp_gain, preamp_bw_ghz (code 36) | 5.46, 1.71 | 5.26, 1.45 | 4.83, 2.01 |
| clk_to_q_ps at 2, 5, 10 mV | 1000 | 1000 | 1000 |
| clk_to_q_ps at 20 mV | 1000 | 1000 | 120.9 |
| clk_to_q_ps at 40 mV | 143.1 | 199.6 | 109.0 |
| clk_to_q_ps at 100 mV | 142.2 | 194.3 | 108.6 |

| Testbench | CPU s, tt | CPU s, ss | CPU s, ff |
|---|---|---|---|
| pulse.sp | 231 | 213 | 228 |
| path.sp | 48 | 27 | 61 |
| noise.sp | 6 | 5 | 8 |
| slicer.sp | 30 | 29 | 41 |

With these figures a slicer samples the DQ pad 8 ps (tt), -6 ps (ss) and 22 ps (ff) after the DQS pad crossing that triggers it (clock_delay_ps plus aperture_ps less data_delay_ps), so a centre-aligned strobe samples within 22 ps of the centre of the pad eye.

The victim and strobe columns differ by up to 81 mV on their edges, because the DQ bit leaves on the d0 half of its mux and the strobe's low half-cycle on the d1 half, and the strobe peaks 25 to 40 ps later after its launching edge.

Where the decision does not follow the pad in time at a small overdrive, slicer.dat holds 1000. A DC sweep of rx_preamp and rx_level alone, up and down through Vref, switches rx_level within 5 mV of Vref at tt, 4 mV at ss and 9 mV at ff, so the missing decisions come from the time that the chain takes to switch at a small overdrive and not from a static dead band. The model must treat a sample with less overdrive than the first resolved row as undecided.

## Configuration

The four testbenches need the leaf cells tx_latch_mux, tx_predrv, tx_leg_pu, tx_leg_pd, tx_drv, io_esd, rx_vref, rx_preamp, rx_level, rx_slicer, rx_srlatch, rx_clkbuf, rx_clkload, rx_frontend and rx_strobe. pulse.sp includes channel/chan_pkg.spice and benches/pulse_codes.inc, and path.sp includes tayra_dq_rx, tayra_dqs_rx and tayra_clock_load from spice/top/. slicer.sp lists `output_edge` in may_fail, because a decision that never toggles q_e leaves that measure empty.
