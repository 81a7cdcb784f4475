# Lane bench

The lane bench (benches/lane.sh, bench `lane` in signoff/tayra.toml) carries PRBS7 through the whole transistor lane at one corner. Die A drives and die B receives. Every block of the data path is a transistor netlist from spice/, joined by the levels in spice/top/. The bench reads the corner's header and netlist from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and prints its figures as `name = value`.

## What is simulated

| Level | Die A | Die B |
|---|---|---|
| DQ | tx_ser8, tx_predrv (drive), tx_drv, io_esd | tx_predrv (odt), tx_drv as the 34 ohm termination, io_esd, rx_vref, rx_frontend |
| DQS | tx_latch_mux on clk800_q, tx_predrv (drive), tx_drv, io_esd | tx_predrv (odt), tx_drv, io_esd, its own rx_vref, rx_strobe |
| Package | chan_pkg for DQ between two neighbours, chan_pkg for DQS beside two quiet lines | |

clk_e and clk_o also drive seven more slicer clock loads (rx_clkload) and 150 fF of clock wire each (tayra_clock_load), because one strobe serves eight slices. Die A's receivers are idle while it drives and are represented by 30 fF on each pad. Die B's serialiser is idle in odt and is left out, with the pre-driver's ignored data input held low.

Every clock and data input comes from a 50 ohm source with 50 ps edges through a kit inverter (sky130_fd_sc_hd__inv_4). clk800, clk400 and clk200 rise together, clk800_q lags by a quarter period, and each word changes 300 ps after its clk200 edge. Each block has its own supply source, so each block's energy is integrated separately. The bias currents (50 uA for rx_frontend and for rx_strobe) come from current sources with 1 Mohm in parallel. The neighbours are bench sources behind 34 ohm, swinging between 0 and VDDQ, terminated by 34 ohm to VDDQ, and send the inverted PRBS in step with the victim.

## Steps at each corner

1. The leg_table deck measures one pull-up and one pull-down leg at 0.5 VDDQ over all 64 codes, and `legtable` picks the ZQ codes by the end-code rule (the pull-up keeps the stronger code, the pull-down the weaker).
2. A DC operating point of the driver, channel and termination gives the far-pad levels for a zero and a one. The vref deck gives the tap table, and the Vref code nearest the mid level is used for DQ and DQS alike.
3. A short run of die A's transmitter into the channel and termination gives the pad time of a known bit and the 20 to 80 % fall time, from which the neighbours' timing and edges are set.
4. The lane sends 34 words. To fit the run time, the words are split into two segments that run side by side, each in its own folder as one single-threaded ngspice run. Each segment sends the two words ahead of the words it supplies, so every bit is received with at least 16 bits of history. `lanestitch` moves each record onto the long time axis (whole 5 ns words, so every clock keeps its phase) and joins them at a plateau of clk_e, two bits before the first bit of the segment's own words leaves die A, because the previous segment repeats its last word once its own words end.
5. `lanemeas` reads the joined record and prints the figures of doc/measurements.md. The first two words are not compared, which leaves 256 bits.

Until the logic and the model exist, steps 1 and 2 stand in for ZQ calibration and Vref training.

## Figures beyond the measurement page

| Figure | Meaning |
|---|---|
| pu_code, pd_code, vref_code | codes from steps 1 and 2 |
| far_zero_v, far_mid_pct | far-pad zero level and mid level from step 2 |
| tx_edge_ps | full-swing equivalent of the transmitter's 20 to 80 % fall time |
| lane_segments, lane_cpu_s, cpu_s_per_bit | segments run, their CPU seconds in all, and CPU seconds per compared bit |
