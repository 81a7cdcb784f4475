# Link model notes

## Strobe delay a UI out

The strobe delay is found modulo one UI from the crossings of a toggling strobe, and the whole UIs were first restored from the time of the strobe pulse's largest sample. For a pulse with a flat bottom that sample is the first one of the plateau, half a UI before the pulse's middle, and on the rectangle corner of the unit tests the crossings then sat within 3 ps of the rounding boundary, so a little noise in a bench table could have moved the sampler a whole UI. The whole UIs now come from the middle of the part of the pulse beyond half its largest deviation, which for a one-bit pulse lies about half a UI after its falling crossing, and the far-pad eye window is centred the same way.

## Ladder settling

The first time loop moved Vref and the strobe threshold to a new tap at the instant the code changed. A Vref search that waited too little after a jump, which is the hazard of a jump back from the coarse pass at ss (doc/logic.rst), would then have passed on the model. Both ladders now follow their codes through one pole of 54 ns, so a 40 mV step settles to 1 mV in 200 ns, and a unit test checks that the receiver still reads the old threshold 150 ns after a jump across the zero level.

## Link tests that missed two faults

The model's measurements were checked by applying single faults to a copy of the library and running the unit tests. A swapped sign of the duty split in the time loop (clk_e late instead of early) and one aggressor in place of two in the time loop both passed, because the link tests counted errors over both slicers together and used no crosstalk. The link now counts each slicer apart, and two tests cover these cases: a 0.24 UI duty error that puts only clk_e outside a late eye, and two 0.2 V aggressors that pull every one to 1.4 V. Every other fault tried (the sign of the data delay in the sampler and in the time loop, the duty split in the sampler, one aggressor in the eye, jitter left out of the contour, pull-up and pull-down swapped in the drive scale, the bit order of des_data, the die whose strobe drives rx_duty, and one filter section in place of two) failed at least one test.

## Long runs short of the zero level

pulse.dat spans 25 UI, and the victim column summed once per UI reached only -0.813 V at tt against a DC step of -0.875 V, so a long run of zeros stopped about 60 mV above far_zero_v and the eye and margins carried a bias that depended on the pattern. The victim pulse now continues past the table with an exponential tail that starts at the last sample and brings the sum to the DC step at the main cursor's phase, and the tails of forgotten bits are kept in one decaying value for each line. On the ff folder of the model bench the tail has a time constant of 31 UI, and the sum at the main cursor's phase is -0.92240 V against a step of -0.92237 V.

The logic testbench's window_top stand-in corner (far_zero_v of 1.53 V) no longer trains. Its victim pulse starts at -12.5 mV at time 0 and sums to about -0.30 V at the main cursor's phase against a step of -0.27 V, so the model corrects it with a positive tail, and both dies end with an empty window (window 0 to 0) where the table alone gave a window at the top of the ladder. The stand-in tables are not consistent with their own far levels, and they must be made so before the case is judged on the corrected line.
