Reference ladder (rx_vref)
==========================

The receiver reference is a string of 177 identical res_high_po_5p73 units, 5 um long, between vddq and vss. Tap k (code k) is the node 97 + k units above vss, so the 64 taps run from 97/177 (54.80 %) to 160/177 (90.40 %) of VDDQ in steps of 1/177 (0.565 %). Every ratio is a count of identical units, so the poly heads cancel, and the end taps keep about 0.2 % and 0.4 % of VDDQ from the specification's limits for wiring drop and leakage.

A two-level transmission-gate decoder connects one tap to vref. The fine level (code0 to code2) connects one tap of each group of eight to that group's node, and the coarse level (code3 to code5) connects one of the eight group nodes to vref. Both levels are decoded by static CMOS gates on vddq. Because the taps lie between 0.55 and 0.9 VDDQ, the pfet of each gate carries the current and the nfet is close to cut-off. Every off gate is reverse biased at its gate, and at ss (105 °C) leakage moves vref by less than 1 uV at either end tap.

vref is decoupled by 1.1 pF of MIM capacitance, 0.8 pF to vddq and 0.3 pF to vss, so fast VDDQ noise reaches vref near the mid-code ratio, as it reaches the terminated pad.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - code0 to code5
     - in
     - tap code, code0 the LSB, CMOS levels between vss and vddq
   * - vddq, vss
     - supply
     - top and bottom of the string, and the decoder supply
   * - vref
     - out
     - selected tap, for gate loads only (about 21 kohm source resistance at tt)

Results
-------

The schematic was simulated with signoff's models at each corner, with vref loaded by 30 fF for two pre-amplifier input gates. The settling time is that of the step from code 5 to code 9 and back (a 40 mV step across a group boundary, near the bottom of the string where the source resistance is highest), to within 1 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - low_pct (%)
     - 54.802
     - 54.803
     - 54.802
   * - high_pct (%)
     - 90.395
     - 90.396
     - 90.395
   * - step_max_mv (mV)
     - 10.170
     - 9.662
     - 10.678
   * - step_min_mv (mV)
     - 10.169
     - 9.661
     - 10.678
   * - iddq_max_ua (uA)
     - 28.6
     - 23.1
     - 35.4
   * - settling, rising and falling (ns)
     - 106, 108
     - 135, 136
     - 77, 77

Two runs of five mismatch samples at tt (seeds 1 and 2) gave step_max_mv from 10.27 to 10.35, step_min_mv from 9.98 to 10.08 and low_pct from 54.789 to 54.851. The 20-sample run of the specification's mismatch rows has not been made yet.

Steps much larger than 40 mV take longer to settle. At ss a step from code 63 to code 0 takes 267 ns, and a step from code 20 to code 0 takes 223 ns, so training must allow extra time for the first code after a jump of more than about 150 mV.

Tap table
---------

The vref bench sets every code in turn and writes ``vref.dat`` into its run folder. The file has a header line ``code vref vddq`` and one row per code in code order, with the code as a number and both voltages in volts. The lane runs the same deck at its corner and reads the table to choose the code nearest the far-pad mid level.

``vrefsteps [TABLE] [--nearest VOLTS]`` reads TABLE, or ``vref.dat`` in ``$SIGNOFF_DIR`` when none is given, and prints the figures below. It fails with no figure printed unless every code from 0 to 63 appears exactly once, so ``codes`` is 64 whenever it is printed. A short table is reported on standard error with the number of codes found.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - codes
     - 
     - codes in the table
   * - low_pct
     - %
     - vref at code 0 as a share of vddq
   * - high_pct
     - %
     - vref at code 63 as a share of vddq
   * - step_max_mv
     - mV
     - largest rise from one code to the next
   * - step_min_mv
     - mV
     - smallest rise from one code to the next, negative where vref falls
   * - nearest_code
     - 
     - with ``--nearest``, the code whose vref is nearest the level, the lower code on a tie
