# zq_cal

## Offset from the unequal latch load

The first comparator drove rx_srlatch directly from the StrongARM outputs. In the first zq_cal deck run at tt the pull-up phase picked code 31, while operating points of the same cell put the ZQ pad above half supply from code 28 on. A transient at code 29 showed the comparator reading the pad as low with the inputs 7 mV apart. rx_srlatch is unequal on purpose (4 and 2.5 um on s_b, 2 and 3 um on r_b), and a load difference of a few femtofarads on outn and outp shifts a StrongARM decision by several millivolts. zq_comparator now has its own latch behind equal inverters.

## Hysteresis from a latch on the comparator outputs

A latch of two equal nand2 gates on outn and outp removed the fixed offset, but the trip point then depended on the last decision. A ramp of the pad from above gave a trip near -3.7 mV, and the code sweep from below one near +3 mV. The gate capacitance of a nand2 input depends on the state of the other input and of the output, so the held decision loaded one side more than the other. Each output now drives an inverter of its own, which sees both outputs precharged high at the start of every decision, and the inverters drive a nor2 latch. A ramp of ±4 mV up and back down at tt then changed the decision between the same two 0.5 mV steps in both directions.

## Reference recovery after the precharge kick

With a 5 kohm divider and 2 pF at the reference, the reference was still 1.2 mV above half supply at the next decision, because the precharge pulls both comparator inputs up by about 30 mV and the zq pad recovers far faster than the divider. The divider was brought to about 1.3 kohm and later to 0.7 kohm (units of 1.3 kohm, two in series and two in parallel for each half).

## Offset spread of the first sizes

The first sizes (16/1 um input pair, 4/1 and 6/1 um latch, 4 by 31 um divider units) gave an offset from -2.60 to +3.15 mV with a sigma of 1.71 mV over 10 samples of the zq_cal deck at ss (signoff sim, schematic). Scaling the comparator devices and the divider one group at a time on the first four seeds showed three contributors of similar size: the input pair, the latch devices and the divider, whose own mismatch moved the reference by up to 1.3 mV. The input switches, the output inverters and the precharge devices made no difference. The final sizes are a 64/1 um input pair, a 16/1 um nfet and 24/1 um pfet latch and 8 by 31 um divider units, which gave offsets from -1.0 to +2.0 mV on six seeds of a reduced offset deck, and from -0.83 to +1.88 mV with a sigma of 0.90 mV over the 10 samples of the zq_cal deck at ss with zq_clk at 50 % duty.

## Precharge kick and the low phase of zq_clk

With the 64/1 um input pair the precharge lifts both comparator inputs by about 100 mV at ss, and they recover together with a time constant of about 9 ns. With zq_clk at 50 % duty and the code changing on its falling edge, the input difference came within 0.5 mV of its final value only 40 to 47 ns after the code change over the 10 samples at ss, against 50 ns available. Precharge devices of 4 um in place of 1 um left the kick at 106 mV, and a precharge device on the tail node raised it to 132 mV, with the same recovery. zq_clk is now high for 20 ns and low for 80 ns, which the comparator allows because it decides within a few ns and its latch holds the result, and the testbench changes the code on the falling edge. The same 10 samples then settled in 40 to 52 ns of the 80 ns, with offsets from -0.96 to +1.75 mV (sigma 0.89 mV).

## Simulation time

The deck first took about 95 CPU seconds at tt, with about 80 time points for every comparison. Feeding the codes through 50 ohm without bench inverters, changing the code on the falling clock edge so that each comparison has two edges instead of three, `.option bypass=1` and a 25 ns largest step cut this to about 60 CPU seconds on the shared machine. A larger trtol (20) saved another 20 % but moved the measured offset by one 0.45 mV ramp step at ss, so it is not used. The deck stays above the 30 s aim for a short bench. The 220 comparisons are what it costs, because every comparison needs a precharge and a decision edge, and the inactive replicas are still evaluated.

## Input switches near threshold at ss and 0 °C

At ss, 1.71 V and 0 °C the zq_cal deck gave zq_settle_ns of 77, and eight mismatch samples gave offsets down to -5.32 mV, with one sample whose ramp never changed the decision. The precharge kick on refin had not decayed by the decision (865 mV against 855 mV after 79 ns), because the transmission gates pass levels near half supply, where the standard nfet and pfet are both close to threshold on the slow corner when cold. The switches are now low-threshold devices (nfet_01v8_lvt 2/0.15 um, pfet_01v8_lvt 8/0.35 um), all six alike, which settle the same step in 22 ns and gave offsets from -0.71 to +2.23 mV over the same samples. Switches of three times the width with standard devices gave 46 ns. The figures at every corner are in the crossed corners design notes (ZQ comparator inputs slow to recover at ss and 0 °C).
