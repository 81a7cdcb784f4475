# Characterisation testbenches

## No decision at small overdrive

The first slicer deck alternated the pad between +od and -od from 2 mV upwards and resolved only the 100 mV pair at tt, because each missed decision left q_e where the next step expected to find the opposite level. Taken from 100 mV down, the same deck resolves 100 and 40 mV at every corner and 20 mV at ff, and leaves q_e unchanged at 20 mV and below at tt and ss and at 10 mV and below at ff (slicer deck, signoff sim). A DC sweep of rx_preamp and rx_level alone, up and down through Vref, switches rx_level within 5 mV of Vref at tt, 4 mV at ss and 9 mV at ff (a probe deck, not kept), so there is no static dead band. The chain takes longer than the 700 ps that each level is held, less the buffer delays, to switch at these overdrives. The resolve row at 40 mV passes, but the receiver does not decide bits whose overdrive at the sampling instant is 20 mV or less, which is a larger band than the model's noise and offset terms alone would give. It is not fixed here, because rx_preamp and rx_level belong to the receiver. slicer.dat records these points as 1000, and the model must treat such samples as undecided.

## Codes by a sweep in the pulse deck

The first pulse deck found its ZQ codes itself, with both single legs in the circuit and a DC sweep of one source whose level the bench decoded into the six code bits. Every point of the sweep fell back to dynamic gmin stepping, about 200 iterations each, and the 64 points took 587 CPU seconds at tt with all three lines in the circuit. The codes now come from benches/pulse_codes.inc, which benches/pulse_codes.sh writes from the leg_table deck and legtable at the three corners.

## Operating point of the transmit latches

Node sets on the latch and flip-flop storage nodes did not hold: the operating point of the first pulse deck still left both dies pulling the pads to 0 V, because the direct Newton solve failed and gmin stepping ignored them. `.ic` held them but the operating point then took 1395 iterations (51 CPU seconds for one line). The deck now picks the clock levels at time zero so that the state reached from an all-zero start is the right one: clk800 high, which leaves the DQ mux showing its d1 slave (a one) and both dies' DQ flip-flops in odt, and clk800q low, which leaves the DQS mux on its d1 slave and its die A flip-flops in drive. Die B's pre-drivers on both lines run on clk800 so that they stay in odt. Die A's DQ flip-flops take drive on the first clk800 rise with the pull-ups held on, and the victim column stays within 0.1 mV of zero until 0.6 ns after the launch.

## Zero level with both clocks low

The zero level was first read with both phases of every clock pair held low, so that the latches would pass their inputs. That gave 0.925 V at tt, but at ff the far pad settled at VDDQ, and at ss the deck's own check stopped the run because the near pad stayed above 0.75 VDDQ (pulse deck and an operating-point probe of the crosstalk line, signoff sim, ss and ff). With both clocks low the flip-flops of tx_predrv pass a zero through the PMOS half of each transmission gate only, against a clocked feedback PMOS that is also on, so the slave settled near 1.1 V and the mode decoded as odt. The zero-level operating point now uses the same clock levels as the start of the transient, where every flip-flop is either transparent through a full transmission gate or holds the state that an all-zero start gives. Die A of the crosstalk line, whose flip-flops run on clk800q and start in drive, then holds its far pad at 0.925 V (tt), 0.876 V (ss) and 0.968 V (ff).

## Run time over the budget

The characterisation testbenches should each take under 30 CPU seconds a sample. In the runs of the results table, on a machine with a load average of 10 to 13 on 8 cores, noise.sp took 5 to 8 s, slicer.sp 29 to 30 s at tt and ss and 41 s at ff, path.sp 27 to 61 s and pulse.sp 213 to 231 s. path.sp spends nearly all of its time in five trial transients, each of which starts from a cold operating point that needs gmin stepping. pulse.sp holds six tx_drv, about 28,000 equations, and in an earlier version of the deck expanding the subcircuits and kit models alone took about 50 s. Its two cold operating points need gmin stepping before the transient starts. It also holds about 3.7 GB, and two of its runs were stopped by the kernel's out-of-memory killer while lane runs shared the machine. On a probe deck of one line with its clocks stopped after the launch, lifting the step limit from 5 to 250 ps cut a 17 ns transient from 117 to about 17 CPU seconds and moved the far pad by at most 15 mV on its edges, so the deck keeps a 40 ps limit. What remains would need fewer drivers in the deck, for example a DQS response taken from the DQ line, which the 81 mV difference between the two columns argues against.
