# rx_vref

## Slow settling with small pass gates

The first sizing used 3 um pfets in both decoder levels and 1.55 pF of MIM decoupling. The vref_settle bench at tt took 178 ns to settle the step from code 5 to code 9 to within 1 mV, which left no room for ss. An AC probe at code 9 showed 26 kohm behind vref, of which the string gave 15.8 kohm and each pass gate 5.2 kohm. At taps between 0.55 and 0.6 VDDQ the nfets are close to cut-off and the pfets see a large body bias, so the gates were far weaker than their size suggests. The pfets were widened to 6 um (2.65 kohm each) and the decoupling cut to 1.1 pF. With the final string the same bench settles in 108 ns at tt, 136 ns at ss and 77 ns at ff.

## Tap ratio mismatch

The first string used res_high_po_2p85 units 2 um long. In five mismatch samples of the vref bench at tt (seed 2), low_pct reached 54.921 %, which left 0.08 % of VDDQ to the 55 % limit. The unit mismatch of about 1.2 % gives a sigma of about 0.05 % of VDDQ at tap 0, and the vref_low row does not run over mismatch, so the margin would not have been checked. The units were changed to res_high_po_5p73, 5 um long, which have nearly the same resistance and half the mismatch. The same samples then gave low_pct from 54.789 to 54.851 % and steps from 9.98 to 10.32 mV.

## Large steps at ss

A step from code 63 to code 0 settles to 1 mV in 267 ns at ss, and a step from code 20 to code 0 (193 mV) in 223 ns, because both are far larger than 40 mV and end on the tap with the highest source resistance. The rising step from code 0 to code 63 takes 105 ns, because it ends near the top of the string. These were run with copies of the vref_settle bench that toggle the bits concerned. The 200 ns that training allows a code covers steps of up to about 150 mV (15 codes) near the bottom of the range, so the first code after a longer jump, such as the return from the coarse search to a window edge, needs extra settling time before it is judged.
