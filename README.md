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

RESULTS_TABLE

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
