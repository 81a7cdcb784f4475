# logic

## Last word of a burst held over

After training, every stream in the testbench begins with one extra word, 16'hA5C3, ahead of the first data word. The link model latches a byte on the rising edge of des_clk, half a des_clk period after the byte's last bit, so when the strobe stops the last byte of the burst stays in the deserialiser until the strobe runs again. The testbench accepts one held-over marker word at the head of a stream and requires every other word once and in order.

Two forms of the strobe postamble were tried in the link model, each with the tolerance removed, on tb/logic.sh:

| Postamble in the model | Result |
|---|---|
| one more clk_e edge, counted by the /4 divider | 8 of 22 cases fail, with no word in order, because every burst moves the byte boundary by two UI |
| one more edge that raises a low des_clk, not counted | with the tolerance kept, normal tt still receives one held-over word, and the fifo case and the two-die case fail, 6 of 12 fifo runs receiving 51 words, because in half the divider phases the next burst's first edge lowers des_clk and writes a stale byte |

The held-over word is therefore not only the deserialiser's last byte. With a word boundary at a shift other than a byte (9 to 15 in the strobe bit offset case), the last word of a burst needs bits of the next burst, and the postamble carries no bits. The held-over word stays open until the logic flushes the receive gearbox at the end of a burst or the sender pads each burst, and the divider is aligned to each burst so that the postamble's edge is the one that writes the last byte. The model carries no postamble until then.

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

## Stand-in pulses that did not settle on their own levels

Once the link model extended each pulse with a tail that settles a long run of zeros on far_zero_v, the case with the Vref window at the top of the range found no window on one die. The stand-in victim pulse of tests/cases/logic/corners.py had a slow component that was added to the pulse rather than to its step, so the pulses of a long run summed to 1.156 times the swing and the model's tail pulled the zeros back up by 28.6 mV. The stand-in now builds each pulse as the difference of two settling steps, so its sum equals the swing, and the window_top corner's zero level moved from 1.53 V to 1.47 V, because the 14 % tail of a consistent step closes the narrow top window (four codes wide at 1.53 V) to nothing on one die. The case's pass condition is unchanged: the window must reach code 63 on both dies.
