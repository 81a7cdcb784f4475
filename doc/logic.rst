Training logic
==============

tayra_logic is the digital side of one die. It calibrates the ZQ legs, trains the receiver's strobe threshold and Vref against the other die, finds the word boundary, and then moves 16-bit words between the core and the slice. Both dies carry the same RTL, and the role input decides which die sends first. The core runs on clk100, a 16-bit word every 10 ns. The transmit gearbox (16:8) and the receive gearbox (8:16) run on clk200, and the received bytes enter on des_clk, the received strobe divided by four. The RTL is synthesisable SystemVerilog in rtl/, one module a file, with tayra_logic as its top.

Clocks and reset
----------------

clk100 and clk200 come from one source with their rising edges aligned, so every path between them is synchronous and the paths from clk100 to clk200 and back have half a clk100 period. des_clk has the frequency of clk200 but the phase of the received strobe, and it is treated as asynchronous. rst_n is asserted asynchronously and released through a two-flop synchroniser in each of the three clock domains. The training sequencer and the ZQ loop have a fourth synchroniser on clk100, which the restart bit also drives, so a restart puts them in their reset state and nothing else. restart comes from a flip-flop, so it cannot glitch the reset. The paths from the des_clk domain into clk200 (the Gray write pointer into its synchroniser, and the FIFO entries into the read register) have no clock relation, so the flow must bound them by a maximum delay of one clk200 period rather than time them as clocked paths. zq_cmp and duty_hi pass through two flip-flops on clk100.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk100, clk200
     - in
     - core clock and gearbox clock, rising edges aligned
   * - rst_n
     - in
     - asynchronous reset, active low. Training starts when it is released.
   * - role
     - in
     - 0 on the logic die, which sends first in Vref training, 1 on the memory die
   * - psel, penable, pwrite, paddr[5:0], pwdata[31:0]
     - in
     - APB on clk100
   * - prdata[31:0], pready, pslverr
     - out
     - APB. pready is always high, so no transfer has a wait state.
   * - tx_word[15:0]
     - in
     - core data, taken on every clk100 edge while the die sends after training
   * - rx_word[15:0], rx_valid
     - out
     - received word. rx_valid is high for one clk100 cycle with each new word, once training is done and the marker was found.
   * - ser_data[7:0]
     - out
     - byte to tx_ser8 on clk200. ser_data[0] leaves first, and the low byte of a word goes first.
   * - des_data[7:0]
     - in
     - byte from the deserialiser, with des_data[0] the first bit received
   * - des_clk
     - in
     - the received strobe divided by four, which clocks des_data into the receive FIFO. des_data must be stable from 1 UI before its rising edge until 1 UI before the next.
   * - mode[1:0]
     - out
     - 2'b00 off, 2'b01 drive, 2'b10 odt. The strobe runs while mode is drive, which includes the postamble byte of every burst.
   * - leg_en[6:0]
     - out
     - leg enables of tx_drv, from the CONTROL register
   * - pu_code[5:0], pd_code[5:0]
     - out
     - ZQ codes to tx_drv and zq_cal, a higher code being a stronger leg
   * - vref_code[5:0], dqs_vref_code[5:0]
     - out
     - tap codes of rx_vref and rx_vref_dqs
   * - zq_sel_pd, zq_clk
     - out
     - phase select and comparator clock of zq_cal
   * - zq_cmp
     - in
     - zq_cal's decision, 1 when the leg being calibrated is weaker than its target
   * - duty_hi
     - in
     - rx_duty's decision, 1 while clk_e is high longer than clk_o
   * - duty_clk
     - out
     - comparator clock of rx_duty, clk100 divided by eight while the receiving die searches dqs_vref_code, low otherwise
   * - train_done, train_fail, zq_pu_timeout, zq_pd_timeout, vref_empty
     - out
     - status, also in the STATUS register

Training sequence
-----------------

Training starts when reset is released or when the restart bit is written, and every step has a fixed length. The whole sequence takes 3,652 clk100 cycles, and train_done rises 36.56 us after rst_n is released (logic testbench on the link model, every corner). Both dies run the same schedule, so a die that starts late is the only way for the two to fall out of step.

The ZQ codes hold the impedance within ±10% only near the die temperature and VDDQ at which they were calibrated, and codes held across the 0 to 105 °C range can take the pull-down outside it (doc/zq_cal.md, section Timing and supply). The logic calibrates only after reset or a restart, so a restart must be written after a change of die temperature or VDDQ, and it also repeats the strobe threshold and Vref training. A restart is written to both dies in the same clk100 cycle, because the two schedules must stay in step.

.. list-table::
   :header-rows: 1

   * - Step
     - Sending die
     - Receiving die
     - Cycles
   * - ZQ pull-up, then pull-down
     - mode off, both dies
     - mode off, both dies
     - 2 x 640
   * - strobe threshold
     - drive, PRBS7
     - odt, binary search of dqs_vref_code
     - 288
   * - Vref search
     - drive, PRBS7
     - odt, 22 codes
     - 856
   * - marker
     - drive, 16'hA5C3
     - odt, word-boundary search
     - 32
   * - gap
     - odt
     - odt, word-boundary search
     - 10

The last four steps form one direction slot. In the first slot the die with role 0 sends, and in the second it receives. After the second gap both dies raise train_done and hold odt, unless the send bit of CONTROL is set, in which case the die drives and sends tx_word. The strobe must not run from both dies at once, so at most one die may have the send bit set. A die that ends a burst holds odt for at least four clk100 cycles before it starts the next, so a send bit cleared and set again within that time delays the next burst and the words offered meanwhile are not sent.

The architecture's 34.4 us leaves out the 200 ns long settle of each Vref search, the marker and the gap, and counts 400 ns a strobe step where the logic takes 480 ns. The sequence does not depend on the corner, so the 36.56 us holds at every corner.

ZQ calibration
--------------

Each phase is a tracking loop of exactly 64 comparisons of 100 ns. The code starts at the mid code (32). zq_clk is high for 20 ns and low for 80 ns, because zq_cal's precharge kick takes about 50 ns at ss to settle. The synchronised decision is taken at the end of the comparison, and the next codes reach the pins 20 ns after zq_clk falls, 60 ns before it rises again. A 1 steps the code up and a 0 steps it down, saturating at 0 and 63. On the second change of the decision's sign the loop stops on one of the two codes it dithers between and holds it for the rest of the phase. The pull-up phase keeps the stronger code (the higher) and the pull-down phase keeps the weaker (the lower), so their quantisation errors do not add. A phase that ends without two sign changes sets zq_pu_timeout or zq_pd_timeout and loads the mid code, and training goes on. The pull-down phase (zq_sel_pd high) runs against the replica pull-up at the code that the pull-up phase ended on.

The codes reach the pins one clk100 cycle after the loop sets them, through the override multiplexer and the output registers, and zq_sel_pd is delayed by one cycle to match.

Strobe threshold
----------------

The receiving die searches dqs_vref_code bit by bit from the MSB, in six steps of 48 clk100 cycles. Each step sets its bit, and at the end of the step clears it again if the synchronised duty_hi is low. duty_clk is clk100 divided by eight (40 ns high) and rises six times a step, and the decision read at the end of the step is the one taken at its sixth rise, exactly 400 ns after the code reached the pin, which covers the largest step of rx_vref_dqs at ss (263 ns) and both filter sections of rx_duty. The first trial code is the mid code (32, 79 % of VDDQ), which both dies hold until their own search sets it. The search ends on the highest code at which duty_hi is still high. A dead strobe leaves the pad at VDDQ, so duty_hi stays high, the search ends at code 63 and the Vref search that follows ends in vref_empty.

Vref search
-----------

The receiving die sets vref_code to 0 when its slot starts, so the first code of the coarse pass has settled during the strobe search. The search then checks 22 codes in fixed slots: every fourth code from 0 to 60 (the coarse pass), then the three codes below the passing window, downwards from its lowest coarse code, then the three codes above it, upwards from its highest. The window is the longest run of passing coarse codes. A fine code extends its edge only while every code between it and the coarse window has passed. A fine code that lies outside 0 to 63, or whose edge has already stopped, leaves its slot idle with the code unchanged, so the slot lengths never depend on the search. The centre of the window, rounded down, becomes vref_code. An empty window sets vref_empty and loads the mid code.

A slot lasts 38 cycles (380 ns). The code register changes at the start of the slot and reaches the pin one cycle later. The check takes its first word 26 cycles into the slot, so that the 200 ns of settling and the receive latency have both passed. The FIFO cases of the testbench find exactly 60 ns (six clk100 cycles) from the edge that takes a word in the sending die to the edge that raises rx_valid in the receiving die, at every corner, divider phase and des_clk phase, and they fail above that. Of this, the transmit gearbox and the line take about 7 ns before the word's first bit is sliced, and the checker takes the word one cycle before rx_valid, so every bit checked was sliced at least 205 ns after the code reached the pin. The first slot of the lower edge lasts 58 cycles and takes its first word 46 cycles in.

Vref check
~~~~~~~~~~

A code passes when the PRBS7 checker is locked, the 128 bits of the check hold no error, and the first 127 of them hold exactly 64 ones. A full PRBS7 period always holds 64 ones, whereas 128 bits hold 64 or 65 depending on the first bit, so the count must be taken over 127 bits. The checker is locked when the word before the check (16 bits) holds no error. The 128 bits are the next eight words, and a slot that does not receive all nine words fails.

The checker is self-synchronising: each bit is predicted from the received bits 6 and 7 before it (x^7 + x^6 + 1), so it needs no seed. The transmitter's generator starts from all ones after reset and runs only while its die sends PRBS7.

Vref settling
~~~~~~~~~~~~~

rx_vref settles a step of 40 mV within 200 ns, but a jump of more than about 150 mV near the bottom of the range takes up to 270 ns at ss (vref_settle bench and the notes on rx_vref). The search therefore waits 400 ns after the first code of a fine search, when it jumps back from the coarse pass to a window edge, and 200 ns after every other code change. The jump from the lower edge up to the upper edge is a rising step, which settles within 105 ns at ss.

Direction slots
---------------

Both dies leave ZQ calibration together, because each ZQ phase lasts exactly 64 comparisons. Vref training then runs in two slots of fixed length, each of 22 codes at 380 ns, whatever the search finds, with one code held 200 ns longer for the jump back. The die with role 0 sends in the first slot and searches in the second. Between the slots both dies hold odt for 100 ns, so no driver contends with another at a turnaround.

Transmit path
-------------

The sequencer registers the word to send and the mode on clk100. The transmit gearbox takes both on the clk200 edge in the middle of the clk100 cycle, puts the low byte on ser_data, and puts the high byte out on the next clk200 edge. mode changes on the same edge as the low byte of a word, so a burst starts on a 16-bit word boundary. When the mode leaves drive, the gearbox sends one more byte of ones in drive (the postamble) and changes the mode with the byte after it, so every burst is a whole number of words and one byte long. The postamble's eight strobe edges clock the last data byte out of the receiving deserialiser. While a die does not drive, ser_data holds 8'hFF.

Receive crossing
----------------

des_data is written into a four-entry FIFO on des_clk and read on clk200 after a two-flop synchronised write pointer. The gearbox reads only from this FIFO, never des_data directly.

The write pointer is kept in Gray code, so only one bit of it changes at each des_clk edge. Both clocks share one source, so the writer never runs more than three entries ahead of the reader, and the FIFO keeps no full flag. The reader takes one byte a clk200 cycle while the synchronised pointer differs from its own.

The receive gearbox counts the bytes of each burst from its first, which is the first byte after four clk200 cycles without one. Within a burst a byte arrives every clk200 cycle, with at most one cycle missed where des_clk lands on a clk200 edge, so the count restarts only between bursts. At every byte after the first, the new byte and the two before it (24 bits) are passed to clk100, those at odd bytes and those at even bytes on separate paths. Each path carries a word at most every 10 ns, so clk100 takes each exactly once. The word at the current boundary is cut out of the path that the boundary selects, and a word that would reach back into the previous burst is dropped.

Word boundary
-------------

Every burst starts on a word boundary and is a whole number of words and one postamble byte long, so the word boundary holds the same place in every burst's bytes whatever the deserialiser's byte framing. After Vref training, each direction sends the marker word 16'hA5C3 for 32 words. The receiver shifts its boundary until the marker is received twice in a row, and raises rx_valid only after that. A marker that is never found sets train_fail.

The boundary is held as shift (0 to 15). For shifts 0 to 7 a word ends in an odd byte of the burst and for 8 to 15 in an even byte, and shift[2:0] is the number of bits of that byte that belong to the next word. A word that does not match moves the shift by one, and the next word is taken at the new shift. Sixteen shifts and two matches fit in the 32 marker words, and the search goes on through the gap to take the words still in the receive path. Because the postamble's edges take the last byte of a burst through the deserialiser, the last word of every burst reaches rx_word with the rest, and the bits of the postamble itself never form a word.

Registers
---------

The registers are on APB at clk100, 32 bits wide and word aligned. An unmapped or unaligned address, or a write to a read-only register, completes with pslverr high.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CONTROL
     - read, write
     - [0] restart (write 1 to run training again, reads 0), [1] send after training, [14:8] leg_en (7'h7F after reset)
   * - 0x04
     - STATUS
     - read
     - [0] train_done, [1] train_fail, [2] zq_pu_timeout, [3] zq_pd_timeout, [4] vref_empty, [5] word boundary found, [6] role, [10:8] sequencer step (0 ZQ, 1 strobe, 2 Vref, 3 marker, 4 gap, 5 done)
   * - 0x08
     - CODES
     - read
     - codes at the pins: [5:0] pu_code, [13:8] pd_code, [21:16] vref_code, [29:24] dqs_vref_code
   * - 0x0C
     - OVERRIDE
     - read, write
     - [5:0] pull-up code and [7] its enable, [13:8] pull-down code and [15] its enable, [21:16] Vref code and [23] its enable, [29:24] strobe code and [31] its enable, all 0 after reset
   * - 0x10
     - WINDOW
     - read
     - [5:0] lowest and [13:8] highest passing code of the last Vref search on this die (0 when empty), [19:16] word-boundary shift
   * - 0x14
     - TRAIN_TIME
     - read
     - [15:0] clk100 cycles from the start of training to train_done

An override replaces the trained or calibrated code at its pin and leaves the training logic unchanged, so clearing the enable restores the trained code.

Verification
------------

Three checks run from ``bash tb/logic.sh``, which is the sign-off bench logic (make rules in tb/logic.mk, products in build/logic/).

Synthesis. Yosys reads the RTL with read_slang, runs ``synth -top tayra_logic``, and fails on any latch or on a problem reported by ``check``. read_slang reports no warning. The one other message, ABC's "the network is combinational", comes from a cone that holds no flip-flop and does not affect the result. The design maps to 457 flip-flops and about 1,610 gates.

Reset test. tb/reset_tb.sv runs in Icarus (``iverilog -g2012``, which compiles the RTL without a message) through tb/reset.sh. Every output is sampled during reset, 200 ns after release and during an APB read, with des_clk idle, and an output counts as unknown when any of its bits is X or Z at any sample. A compile or run failure ends the script with a non-zero status and no figure.

Testbench. tb/logic_tb.cpp is a Verilator testbench around two instances of the logic. Most cases close the loops through the link model (model/) and corner tables, and the others use an ideal link of the testbench's own, in which each die receives cleanly inside a stated Vref window, reads 1 below it and 0 above it, and its comparators trip at stated codes. The cases on the link model use the tables that the model bench measured at tt, ss and ff on the schematic, kept in tests/cases/logic/measured/. The four cases that need a Vref window or a strobe balance at or beyond an end of a ladder, which no circuit gives, use stand-in tables with round numbers written by tests/cases/logic/corners.py. A case that cannot run counts as a failure, and the testbench then exits non-zero. A case whose name stands on signoff/pending as logic_case_ and its words joined by underscores is a listed miss: its failure is printed as MISS and counted in listed_misses, not in failures. A listed case that passes, or a listed name that is not a case, counts as a failure, so the list stays exact.

A streamed word passes when the words that the sending die serialised in its burst, read from ser_data while it drives, arrive at rx_word once, in order and with nothing before, between or after them, within the 20 cycles after the send bit is cleared. The burst must also be a whole number of words and one postamble byte of ones.

.. list-table::
   :header-rows: 1

   * - Case
     - Link
     - Pass condition
   * - normal tt, ss, ff
     - model, measured
     - Die A (role 0) drives first, and the dies never drive together. Neither die raises a flag. The ZQ codes equal the tables' end codes and the strobe code is within one of the balance. Vref is at the centre of its window, and each window edge is within two codes of a sweep of 768 bits a code judged by the model's own bit count. Training takes under 40 us and equals TRAIN_TIME. 64 words stream each way as above with no bit error.
   * - two dies, model, unequal windows
     - model, measured
     - die A's data launched 150 ps late against its strobe, so the two windows differ: the conditions of the normal case, each die on its own window
   * - rzq open
     - model, measured
     - zq_pu_timeout set within 40 us, pull-up at the mid code, pull-down calibrated against it, training done on both dies
   * - zq end code 12/50, 50/12
     - ideal
     - With the comparator reading 1 below a threshold code, the pull-up ends on the threshold and the pull-down one below it, for thresholds below and above the mid code on both dies. zq_clk rises exactly 128 times, every 100 ns, is high for 20 ns, and the codes and zq_sel_pd hold for 60 ns before each rise and while it is high.
   * - vref window top, bottom
     - model, stand-in
     - window reaches code 63 (or 0), code inside it, no flag, training under 40 us
   * - dead strobe
     - model, measured
     - strobe code 63, vref_empty, mid code and train_fail on the receiving die, the other direction trains normally
   * - constant line 0, 1
     - model, measured
     - vref_empty and the mid code on the receiving die
   * - late transmitter
     - model, measured
     - die A released 1, 4 and 12 us late: each die ends with vref_empty or a window inside that of a normal run
   * - prbs check at 127 phases
     - ideal
     - flight stepped over 127 UI, and every run finds exactly the ideal window
   * - fifo des_clk phases
     - ideal
     - des_clk rising at each of the 8 UI of the clk200 period, before and after a clock edge of the same instant: 48 words streamed as above, none taking more than six clk100 cycles from tx_word to rx_valid
   * - fifo corner delays and dividers
     - model, measured
     - each corner's delays with each of the four divider phases, which put the deserialiser's byte boundary 0, 2, 4 or 6 bits off the word: clean training, and 48 words streamed each way with the same latency bound
   * - strobe bit offsets and marker
     - ideal
     - deserialiser framing 0 to 7 and both byte orders: boundary found, 48 words streamed as above
   * - model strobe offsets
     - model, measured
     - die A's launch delayed by 0 to 7 UI: same condition
   * - two dies, unequal windows
     - ideal
     - windows 30 to 61 and 5 to 27: role 0 sends first, each die ends at the centre of its own window, no UI with both dies driving
   * - strobe threshold dqs_low, dqs_high
     - model, stand-in
     - strobe balance beyond either end of the ladder: the search ends at 0 (or 63) on both dies and training completes
   * - registers
     - ideal
     - codes read back, leg_en written and read, pslverr on an unmapped, unaligned and read-only access, an override reaching its pin and released, a restart that trains again to the same codes

Results
-------

These come from ``bash tb/logic.sh`` (RTL, link model with its default noise and seed, the measured tables of tests/cases/logic/measured/ from the model bench on the schematic at tt, ss and ff, and the stand-in tables for the four end cases).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - cases
     - 22
   * - reset_unknown_outputs
     - 0
   * - training time (all corners)
     - 36.56 us
   * - RZQ open, reset to zq_pu_timeout
     - 6.43 us

The normal cases print these codes and windows. Die A's window is the one that die A found when receiving, and the sweep is the testbench's own of 768 bits a code. Each case streamed 66 words each way with no bit error in 2,128 bits.

.. list-table::
   :header-rows: 1

   * - Corner
     - pu_code, pd_code
     - dqs_vref_code (table's balance)
     - die A window, Vref, sweep
     - die B window, Vref, sweep
   * - tt
     - 28, 26
     - 40 (41)
     - 13 to 61, 37, 13 to 60
     - 14 to 61, 37, 14 to 60
   * - ss
     - 44, 54
     - 47 (47)
     - 14 to 60, 37, 14 to 58
     - 16 to 60, 38, 15 to 59
   * - ff
     - 15, 12
     - 34 (34)
     - 13 to 62, 37, 13 to 61
     - 14 to 62, 38, 14 to 61
