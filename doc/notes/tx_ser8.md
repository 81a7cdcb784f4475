# tx_ser8 design notes

## Clock-to-out over 150 ps at ss

The first sizing of the select stage in tx_latch_mux (clocked inverters of 0.84/1.68 um and an output inverter of 1/2 um) gave 168 ps from clk800 to dout at ss in the tx_ser8 bench. The bits of the d0 half start on the rising edge of clk800b, which the bench inverter (hvt pull-up) delivers about 25 ps after the falling edge of clk800, and the select stage was too weak for the pre-driver input. The pull-down stacks of the select stage were changed to nfet_01v8_lvt and the stage and its buffer were widened (3/5 um and 3/6 um). The same bench then gave 137 ps at ss, and 146 ps once the pre-driver input grew to about 20 fF.

## Stage clocks

With the rising edges of clk200, clk400 and clk800 aligned, a stage clocked by the true slower clock would capture exactly where the stage before it switches. The 400 and 800 MHz stages therefore take the complement as their clk pin and capture on the falling edge, half a period away from the data edges. This was chosen before simulation and the tx_ser8 bench shows no errors at tt, ss or ff.
