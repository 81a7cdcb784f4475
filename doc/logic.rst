Training logic
==============

The logic is not built yet. This page holds the rules that its design must follow, beyond the plan of the training sequence, because each closes a failing case of the design review (S1, S3, S4 and S5). Every rule has a case in the logic testbench.

Ports added to the plan
-----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - role
     - in
     - 0 on the logic die, which sends first in Vref training, 1 on the memory die
   * - des_clk
     - in
     - the received strobe divided by four, which clocks des_data into the receive FIFO

Vref check
----------

A code passes when the PRBS7 checker is locked, the 128 bits of the check hold no error, and the first 127 of them hold exactly 64 ones. A full PRBS7 period always holds 64 ones, whereas 128 bits hold 64 or 65 depending on the first bit, so the count must be taken over 127 bits.

Direction slots
---------------

Both dies leave ZQ calibration together, because each ZQ phase lasts exactly 64 comparisons. Vref training then runs in two slots of fixed length, each of 22 codes at 380 ns, whatever the search finds. The die with role 0 sends in the first slot and searches in the second. Between the slots both dies hold odt for 100 ns, so no driver contends with another at a turnaround.

Receive crossing
----------------

des_data is written into a four-entry FIFO on des_clk and read on clk200 after a two-flop synchronised write pointer. The strobe postamble gives the edge that writes the last byte. The gearbox reads only from this FIFO, never des_data directly.

Word boundary
-------------

The transmitter starts and stops the strobe only on a 16-bit word boundary. After Vref training, each direction sends the marker word 16'hA5C3 for 32 words. The receiver shifts its bit boundary (0 to 7) and its byte order until the marker is received twice in a row, and raises rx_valid only after that. A marker that is never found sets train_fail.

Vref settling
-------------

rx_vref settles a step of 40 mV within 200 ns, but a jump of more than about 150 mV near the bottom of the range takes up to 270 ns at ss (vref_settle bench and the notes on rx_vref). The search therefore waits 400 ns after the first code of a fine search, when it jumps back from the coarse pass to a window edge, and 200 ns after every other code change.
