# Lane bring-up

## Run time far above the plan

The plan expected about one CPU second a bit for the whole transistor lane. The first lane at tt, with four words, took 1096 CPU seconds for 35 ns of transient, about 20 s a bit, and a full 34-word run would have taken over an hour and a half at each corner. A 5 ns profile showed 25,426 circuit equations (the kit's MOSFET model adds body and series nodes to every device), about 80 ms a Newton iteration, 3.4 iterations a timepoint and 3.5 GB of memory, because every node was kept.

The fixes were taken in this order. The leg gating was folded into the final gates, which took tx_drv from 1106 to 686 MOSFETs (doc/notes/tx_drv.md). Die A's idle receivers were replaced by their input capacitance, die B's idle serialiser was left out, and the seven extra slicers on the strobe clocks became their gate load (rx_clkload, the same cell that loads the data path). The transient saves only the vectors that the measurement reads. The 34 words run as two overlapping segments side by side, joined on the long time axis by lanestitch (doc/lane.md).

## Transient stopped at its first step

With every block in place the transient stopped within a picosecond with "timestep too small". The cause was the plain junction models of io_esd (doc/notes/tx_drv.md), which are now the kit's ESD diode models.

## Quadrature clock delay not parsed

The clk800_q source was written as `pulse(... 2e-9+312.5p ...)`, which ngspice does not evaluate outside braces. The delay is now written in braces, and the DQS edge lands a quarter period after clk800.

## Memory of a lane run

Each lane segment holds about 3.4 GB in ngspice, because the kit's MOSFET models are evaluated with instance parameters and every instance carries its own model copy. Six runs at once (three corners, two segments each) need about 20 GB, which is what a 24 GB machine can hold, so the lane runs as two segments a corner and `make test` runs signoff with three jobs at a time.

## One corrupted bit at the segment joint

The first joined record had a far-pad eye 0.11 UI wide with its centre at the right edge of the bit, while every bit was received correctly. The pad trace, read at the bit centres, matched the sent stream except for one bit just after the joint. The joint sat one nanosecond after the next segment's first own bit left die A, so the earlier segment supplied a stretch in which it was already repeating its last word. The joint now lies two bits before that bit, where both segments carry the same stream, and the same record gives an eye 0.89 UI wide and 527 mV high over its 32 bits.
