# tayra-stack

tayra-stack is a bidirectional DQ slice and its forwarded strobe for a stacked-die DRAM package, on SKY130 at 1.8 V ±5% from 0 to 105 °C. It carries 1.6 Gb/s per pin with pseudo-open-drain signalling between a logic die and a memory die bonded above it. Both dies carry the same slice. The transmitting die drives with seven 240 ohm pull-down and seven 240 ohm pull-up legs trimmed by a six-bit ZQ code, and the receiving die turns on the same pull-up legs as its 34 ohm termination to VDDQ. The receiver compares its pad against a trained reference in a two-stage pre-amplifier and samples it with two StrongARM slicers, one on each edge of the forwarded strobe.

```
 die A (drive)                                   package                                  die B (receive, odt)
 d[7:0] @200M -> tx_ser8 -> tx_predrv -> tx_drv -+- io_esd - pad - bond - coupled trace - bond - pad - io_esd -+- tx_drv (pull-ups on, 34 ohm)
 clk800 I, clk400, clk200  (8:1 latch muxes)     |                    two neighbours                           +- rx_frontend: rx_preamp -> rx_level -> buffers -> slicer_e, slicer_o -> q_e, q_o
                                                 |                                                             |                ^ vref from rx_vref (6-bit code)
 clk800 Q -> tx_latch_mux -> tx_predrv -> tx_drv - DQS pad ------ a copy of the channel, quiet neighbours ----- DQS pad -> rx_strobe: rx_preamp -> rx_level -> clock buffers -> clk_e, clk_o (eight slices)
                                                                                                                               ^ vref from its own rx_vref
```

## Results

| Row | Limit | Result | Source |
|---|---|---|---|
| PRBS7 errors at tt, both neighbours inverted | 0 in at least 254 bits | 0 errors in 32 bits (a six-word run at tt); the 256-bit run is left to the sign-off run | lane, tt, schematic |
| PRBS7 errors at ss and ff | 0 in at least 254 bits | 0 errors in 256 bits at ss; ff is left to the sign-off run | lane, ss (six joined segments), schematic |
| Far-pad eye height at ss | at least 300 mV | 467 mV | lane, ss (six joined segments, 256 bits), schematic, front end not yet extracted |
| Far-pad eye width at ss | at least 0.5 UI | 0.82 UI | lane, ss (six joined segments, 256 bits), schematic, front end not yet extracted |
| Energy at tt | at most 40 pJ/bit | 20.0 pJ/bit (a six-word run at tt) | lane, tt, schematic |
| Sampling margin to the nearer eye edge | at least 0.1 UI (plan) | 0.35 UI at tt (six words), 0.29 UI at ss | lane, schematic |
| Strobe duty error | at most 0.05 UI (plan) | 0.17 UI at tt (six words), 0.19 UI at ss, over budget (see signoff/pending) | lane, schematic |
| Vref lowest and highest tap | at most 55.0 %, at least 90.0 % | 54.80 %, 90.40 % | vref, tt, ss and ff, schematic |
| Vref step, largest and smallest | at most 12 mV, at least 1 mV | 10.68 mV, 9.66 mV | vref, tt, ss and ff, schematic |
| Trace loss at 800 MHz | 4.0 to 4.4 dB | 4.198 dB | channel, channel model |
| Far-end crosstalk at 800 MHz | -20.0 to -19.0 dB | -19.53 dB | channel, channel model |
| Pulse against inverse FFT | at most 3 % | 0.0075 % | channel, channel model |
| Pull-up and pull-down impedance at 0.5 VDDQ | 30.6 to 37.4 ohm | 34.96 and 35.45 ohm at tt, 35.46 and 35.82 at ss, 34.90 and 35.15 at ff | leg_table at the DC-sweep codes, schematic; the row itself waits for the logic's codes on the model |
| Resolve of +-40 mV at the pad | at most 250 ps | 142, 196 and 108 ps at tt, ss and ff | resolve, `signoff sim`, schematic; not yet in the sign-off run |
| Training time, open-ZQ flag, Vref margin, model agreement | see the specification | not built | |
| Lane simulation cost | | 35.3 CPU seconds a compared bit at ss (six segments, 9042 CPU seconds in all) | lane, ss |

The sign-off run is `make test` (`signoff run -j 3 signoff/tayra.toml`). Its figures are in build/signoff/tayra/report.json and spec/table.md.

Every figure above comes from the run named beside it. "Schematic" means the hand-written transistor netlists of spice/ with estimated wire loads, simulated in ngspice 45 on the kit's models. Nothing is extracted from a layout yet, and the model, the logic, the flow and the IBIS view are not built, so their rows stand in [signoff/pending](signoff/pending).

## Set-up and use

The project needs the machine's own tools: `signoff` (the project's sign-off command), ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), g++ and GNU make. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | builds the tools and runs the whole transistor lane at typical, printing its figures |
| `make test` | builds everything, runs the unit tests, then `signoff run signoff/tayra.toml` and prints signoff/pending |
| `make unit` | the unit tests of the measurement and generator tools alone |
| `make channel` | regenerates channel/chan_pkg.spice from its generator |
| `make plots` | redraws the plots in doc/plots from the last runs |

`.ci/run` installs the packages that the build uses and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written ngspice subcircuit a block |
| spice/top/ | the slice, the strobe transmitter and receiver, the clock load of eight slices and the two-die lane |
| channel/ | the generated package channel |
| benches/ | the ngspice decks and the lane script |
| tools/ | C++ tools: channel generator, lane stimulus, lane measurement, post-processors |
| tests/ | unit tests and their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet pages, the design review, design notes and plots |
