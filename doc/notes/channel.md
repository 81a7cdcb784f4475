# Package channel

## Impedance and delay in the lossless limit

The first generator set the external inductance and capacitance from 40 ohm and 200 ps as if the line were lossless. With the skin term that the loss row needs, the generator's own line figures gave |Zc| of 58 ohm and 285 ps at 800 MHz, because the internal inductance of the skin cells (7.5 nH at 800 MHz) was as large as the external inductance. The generator now solves for the external inductance and capacitance that give the chosen |Zc| and phase delay at 800 MHz. At 200 ps that solve has no answer, since the internal inductance alone gives more than 200 ps at 40 ohm. The delay was therefore raised.

## Far-end crosstalk too low on a short line

At 350 ps, with K of 0.35 between adjacent trace sections, a coupling capacitance of 0.12 of the self capacitance and K of 0.4 between bond wires, the channel bench gave fext_db of -26.2 dB against the -20 to -19 dB row. The skin impedance does not couple, so the effective coupling at 800 MHz was much weaker than the K values. Stronger coupling on a short line would have needed K far above that of a real package. The delay was raised to 465 ps and the bond wire K to 0.5, which gives -19.53 dB at tt.

## Pulse row does not bound the section count

The pulse row compares the transient of the ladder with the inverse transform of the AC response of the same ladder, so it gave 0.021% or less at every section count from 6 to 64. The section count was then chosen against a 64-section ladder instead. Its AC response transformed back with the pulse spectrum was compared with the transient of the shorter ladders through build/bin/pulsecheck. Fourteen sections give 2.7% with 50 ps edges.

## Skin fit at the band edges

With the R-L cell corners placed exactly at 30 MHz and 20 GHz, the fitted resistance missed sqrt(f) by up to 14% at the band edges. The corners now reach 1.5 times beyond each edge, which holds the fit within 6% over the band with the same four cells.

## Transient time of the dielectric branches

With three R-C branches on every capacitor, two chan_pkg instances over 256 bits at a 5 ps step limit took 27.2 s. With the branches on the capacitors to ref only, the same run took 22.2 s, and the odd-mode loss at 800 MHz fell by 0.09 dB. The branches were kept on the capacitors to ref only.
