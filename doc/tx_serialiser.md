# Transmit serialiser and pre-driver

The transmit path of the slice turns eight bits at 200 MHz into one 1.6 Gb/s stream and drives the gates of the tx_drv legs. It is made of three cells: tx_latch_mux, the 2:1 latch multiplexer, tx_ser8, a tree of seven of them, and tx_predrv, which adds the mode logic and the tapered buffers. The strobe uses one tx_latch_mux and one tx_predrv of its own.

## tx_latch_mux

The cell captures d0 and d1 together on the rising edge of clk. d0 is presented at dout while clk is high and d1 while clk is low, so dout changes on both edges of clk and carries two bits per clock period. d0 passes one latch that is open while clk is low. d1 passes a master latch open while clk is low and a slave latch open while clk is high, so it is held through the low half. A pair of clocked inverters selects between the two and drives an output buffer. Every latch is static with a clocked feedback inverter, so the cell holds its state with the clocks stopped.

| Port | Direction | Function |
|---|---|---|
| d0 | in | bit sent while clk is high |
| d1 | in | bit sent while clk is low |
| clk, clkb | in | clock and its complement, each from its own inverter |
| vdd, vss | supply | core supply and ground |
| dout | out | multiplexed data |

Inputs must be stable around the rising edge of clk. The pull-down stacks of the select stage are low-threshold devices because the d0 half starts on the rising edge of clkb, which the clock inverters deliver later than the falling edge of clk.

For the strobe, the cell is clocked by clk800_q and its complement with d0 tied to vdd and d1 to vss. Its output is high while clk800_q is high, so the strobe edges follow the quadrature clock and leave centre-aligned to DQ.

## tx_ser8

Four cells at 200 MHz, two at 400 MHz and one at 800 MHz form the tree. The rising edges of clk200, clk400 and clk800 are aligned, so the 400 and 800 MHz stages take the complement of their clock on the clk pin and capture on the falling edge, in the middle of the bits of the stage before. The word is captured on the rising edge of clk200, and d0 reaches dout three UIs later, on the next falling edge of clk800 after the first rising edge of clk400. The bits then leave in the order d0 to d7, one per 625 ps.

| Stage | Instances | clk pin | d0, d1 |
|---|---|---|---|
| 200 MHz | xfirst0 to xfirst3 | clk200 | (d0, d4), (d2, d6), (d1, d5), (d3, d7) |
| 400 MHz | xsecond0, xsecond1 | clk400b | (p0, p2), (p1, p3) |
| 800 MHz | xlast | clk800b | (q0, q1) |

| Port | Direction | Function |
|---|---|---|
| d0 to d7 | in | word, d0 leaves first, changing once per clk200 period away from its rising edge |
| clk200, clk400, clk800 and complements | in | rising edges aligned |
| vdd, vss | supply | core supply and ground |
| dout | out | 1.6 Gb/s stream, changes on both edges of clk800 |

The word inputs must not change within about 100 ps of the rising edge of clk200. The testbench changes them 300 ps after that edge at the source, which is how the lane drives them.

## tx_predrv

The mode pins are decoded and then retimed by two flip-flops on the rising edge of clk800, so a mode change reaches the outputs with the same clock edge as a data bit. Decoding ahead of the flip-flops means the outputs never see a transient mode between two pin changes. The data path has three stages to each output. The pull-up side is nand2 of din and drive, nand2 with odt_b, and an inverter. The pull-down side is an inverter on din, nand2 with drive, and an inverter. The last inverters are skewed so that the turn-off edge of each side is faster than the turn-on edge of the other (break-before-make).

| Port | Direction | Function |
|---|---|---|
| din | in | serial data from tx_ser8 or the strobe mux |
| mode0, mode1 | in | mode, sampled on the rising edge of clk800 |
| rst_n | in | the die's asynchronous reset, the one the logic takes; low holds the outputs off |
| clk800, clk800b | in | retiming clock (clk800_q and its complement for the strobe) |
| vdd, vss | supply | pre-driver supply and ground |
| pu_on_b | out | low turns the pull-up legs on |
| pd_on | out | high turns the pull-down legs on |

| mode1 mode0 | Mode | pu_on_b | pd_on |
|---|---|---|---|
| 00 | off | 1 | 0 |
| 01 | drive | not din | not din |
| 10 | odt | 0 | 0 |
| 11 | off | 1 | 0 |

drive is the nor2 of the two slave nodes rather than the inverse of the drive slave alone, so the pair that the decode never sends (drive with odt), which the flip-flops can hold from power-up, reads as odt. A die therefore never turns on its pull-up and pull-down legs together, whatever the state of the flip-flops or the level of a stopped clock. rst_n, the die's reset, clears drive (a third input of that nor2) and holds odt_b high (a second input of its nand2), so while it is low the outputs are off whatever the flip-flops hold and whether clk800 runs or not, and two dies held in reset never drive against each other. Each slave's keeper then takes the off state, so with the clock stopped low the outputs stay off after the release. The logic holds its mode pins at off through reset, so the first rising edge of clk800 loads off in any case. rst_n is a port that the plan's block table does not give tx_predrv.

The strobe instance must take clk800_q on its clock pins so that its mode changes land on the strobe half-cycle boundaries.

## Testbenches

Both testbenches feed every clock and data input from a 50 ohm source with 50 ps edges through an inverter of the kit's inv_4 size. They write their waveforms with wrdata, and tools/tx_measure reads them and prints the figures.

benches/tx_ser8.sp sends twelve words of PRBS7 and loads dout with the real tx_predrv in drive mode, its outputs loaded by 159 fF each. The reader takes the word at each capturing edge of clk200 from the cell pins and samples dout in the middle of each UI, placed from the clk800 edges and the median clock-to-out.

benches/tx_predrv.sp drives din with a PRBS7 stream that moves 100 ps after each clk800 edge at the source, close to the serialiser output, and steps the mode through off, drive, odt, drive, 11, odt and off. The mode pins move 325 ps before a rising edge of clk800, so a path that is not retimed shows as a negative mode delay. Both slaves start in the unused pair (drive with odt) by .ic, so predrv_overlap_ps shows a cell that lets that pair turn both sides on before the first clock edge. rst_n then pulses low from 0.2 to 0.7 ns, before the clock starts, and the reader counts as predrv_reset_errors each of two samples, the end of the pulse and halfway from its release to the first clock edge, at which the outputs are not off. The load is the real tx_drv with all legs enabled at code 32, its pad on 50 ohm to vddq and 200 fF.

| Figure | Meaning |
|---|---|
| ser8_errors | bits read at dout that differ from the words at the pins, of ser8_bits |
| ser8_glitches | extra dout crossings within one clk800 half period |
| ser8_clk_to_out_ps | worst clk800 edge to dout, both at VDD/2 |
| ser8_latency_ps | capturing clk200 rising edge to the first crossing of d0 at dout |
| ser8_power_mw | tx_ser8 supply, averaged over ten words |
| ser8_clock_power_mw | the six clock inverters of the testbench, including their own power |
| predrv_level_errors | bits where either output is at the wrong level late in the bit, of predrv_levels |
| predrv_delay_ps | worst din to pu_on_b or pd_on in drive |
| predrv_overlap_ps | longest time with both sides on, anywhere in the run |
| predrv_gap_ps | smallest time between one side turning off and the other turning on |
| predrv_mode_delay_ps, predrv_mode_delay_min_ps | retiming edge to an output change caused by a mode change, worst and least |
| predrv_mode_cut_ps | largest distance between a mode-caused output change and the data bit boundary |
| predrv_energy_pj_per_bit | pre-driver supply energy per bit in steady drive, clocks included |

## Results

The figures below come from the schematics, with the tx_drv, tx_leg_pu and tx_leg_pd files present when the runs were made. tx_ser8 was checked on 96 bits at each corner. The predrv rows are from `signoff sim` runs of the tx_predrv testbench with the forced start, on tx_predrv with the nor2 on drive and the wider slave pass gates.

| Figure | tt | ss | ff |
|---|---|---|---|
| ser8_errors (of 96 bits) | 0 | 0 | 0 |
| ser8_clk_to_out_ps | 115.2 | 146.3 | 95.3 |
| ser8_latency_ps | 1897.5 | 1914 | 1883.9 |
| ser8_power_mw | 0.277 | 0.260 | 0.307 |
| ser8_clock_power_mw | 0.258 | 0.236 | 0.285 |
| predrv_level_errors (of 78 bits) | 0 | 0 | 0 |
| predrv_delay_ps | 154.4 | 195.1 | 117.8 |
| predrv_overlap_ps | 1.4 | 0 | 2.7 |
| predrv_mode_delay_ps, predrv_mode_delay_min_ps | 315.5, 211.5 | 404.9, 282.0 | 247.0, 158.8 |
| predrv_mode_cut_ps | 57.9 | 91.8 | 72.9 |
| predrv_energy_pj_per_bit | 0.282 | 0.258 | 0.310 |

The latency is taken from clk200 at the tx_ser8 pin. That pin carries four cells, and its rising edge crosses VDD/2 between 50 and 90 ps after clk800 at ss, so the latency from the aligned clk800 edge is three UIs (1875 ps) plus the clock-to-out of the last stage. The ss clock-to-out leaves 4 ps of margin against the 150 ps limit.


A mode change moves the outputs up to 92 ps away from the bit boundary seen in the testbench, which shortens or stretches the first or last bit of a burst by up to 15% of a UI. No bit or strobe half-cycle is lost.
