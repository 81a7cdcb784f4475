# logic

## Last word of a burst held in the deserialiser

After training, every stream in the testbench began with one extra word, 16'hA5C3, ahead of the first data word. The link model latches a byte on the rising edge of des_clk, half a des_clk period after the byte's last bit, so when the strobe stops the last byte of the burst stays in the deserialiser until the strobe runs again. The last marker word of the receiving slot is therefore completed by the first bits of the next burst and reaches rx_word, with rx_valid, after training. The logic cannot flush the deserialiser, and the rule that the strobe postamble writes the last byte is not yet carried by the model. The testbench accepts one held-over marker word at the head of a stream and requires every other word once and in order. This stays open until the deserialiser writes the last byte on the postamble.

## Empty window left stale edges in WINDOW

With a constant line the search found no window, but WINDOW read 0 to 60, because the edges were loaded from the coarse run registers whether or not a run had been found, and a run of length zero wraps to code 60. The edges are now loaded as 0 when the window is empty.

## Trained Vref judged against the mid level

The first form of the normal cases required the trained Vref within three codes of the far-pad mid level. On the stand-in pulses, whose post-cursor deepens a zero after a zero, the window centre sits about five codes below the mid level, so all three corners failed while the search was right. The cases now sweep the Vref code by override after training, judge each code by the link model's own bit count over 768 bits, and require each trained edge within two codes of the sweep.

## Stream check missed words

The first stream check read rx_valid only in its own loop and missed the words that arrived during the APB transfers that start and stop the stream, which looked like two lost words in every run. The testbench now keeps every valid word at every clk100 edge.

## Stand-in tables rejected by the reader

The first pulse tables held denormal numbers (about 1e-309) where the erf edges vanish, and the model's table reader rejects them as bad numbers, so every case on the link model could not run and counted as failed. corners.py writes 0 for any value below 1e-30.

## Faults planted in a copy

Each of these was planted in a copy of rtl/ and run through tb/logic.sh or tb/reset.sh.

| Fault | Caught by |
|---|---|
| ones counted over all 128 bits of the check (tests/faults/logic_ones_over_128.patch) | 9 of 22 cases (prbs phases, normal at every corner, both window ends, both two-die cases, registers) |
| pull-up keeps the weaker code and pull-down the stronger | 7 of 22 cases (both zq end code cases, normal at every corner, the two-die case on the model, rzq open) |
| no reset value on ser_data | reset test, 1 unknown output |
| no reset value on the pull-up code | reset test, 1 unknown output |
| registers of the receive gearbox without reset | not caught by the reset test, because they reach no output until a byte arrives |
