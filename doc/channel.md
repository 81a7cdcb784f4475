# Package channel

The package channel is a coupled three-conductor RLGC ladder. The DQ line (the victim) runs between two neighbouring DQ lines, and each line has a pad and a bond wire at both ends. The model is built from ideal R, L, C and K elements, because it stands for the package and not for silicon. It is written by tools/changen into channel/chan_pkg.spice, which is committed and must not be edited by hand. `make channel` builds the generator and writes the file again.

## Subcircuits

| Subcircuit | Ports | Contents |
|---|---|---|
| chan_trace | a1 a0 a2 b1 b0 b2 ref | the trace alone, 14 sections from the a-end to the b-end |
| chan_pkg | pa1 pa0 pa2 pb1 pb0 pb2 ref | at every pad a 200 fF capacitor to ref and a bond wire of 1 nH and 0.1 ohm, then chan_trace |

Index 0 is the victim and indices 1 and 2 are its neighbours. The dies connect io_esd and their drivers at the pad nodes. The DQS line is a second chan_pkg whose neighbours are quiet and terminated.

Each section carries, for every conductor, the external inductance, its share of the DC resistance and four parallel R-L cells in series. The cells are shorted by their inductors at low frequency, so the resistance rises from its DC value about as sqrt(f). Adjacent inductors are coupled by K elements, and so are the two neighbours. The shunt side has a capacitor to ref on every conductor and a coupling capacitor between adjacent conductors, halved at the two ends of the ladder. Each capacitor to ref has three series R-C branches beside it that hold a constant loss tangent. Bond wires at the same end are coupled by K elements too.

## Line parameters

| Parameter | Value |
|---|---|
| Characteristic impedance, magnitude at 800 MHz | 40 ohm |
| Phase delay at 800 MHz | 465 ps |
| Impedance and delay, high-frequency limit | 32.6 ohm, 361 ps |
| DC resistance, trace | 1.2 ohm |
| DC resistance, pad to pad | 1.4 ohm |
| Skin resistance above DC | 37.1 ohm at 1 GHz, rising as sqrt(f) within 6% from 30 MHz to 20 GHz |
| Loss tangent | 0.02, within 11% from 100 MHz to 20 GHz |
| Inductive coupling (K) | 0.35 between adjacent lines, 0.15 between the neighbours |
| Capacitive coupling | 0.12 of the self capacitance to each adjacent line |
| Bond wire coupling (K) | 0.5 between adjacent wires, 0.3 between the outer wires |
| Sections | 14 |

With 34 ohm at both ends, the DC resistance of 1.4 ohm pad to pad puts a zero near 0.49 VDDQ at the driving pad and 0.51 VDDQ at the far pad. The specification's loss limit then calls for a skin term far larger than that of copper with this DC resistance. Its internal inductance is 6.0 nH at 800 MHz, half the external 11.8 nH, so the line is strongly dispersive. The magnitude of the characteristic impedance falls from 55 ohm at 100 MHz to 35 ohm at 5 GHz, and the phase delay from 637 ps to 403 ps. For this reason the impedance and delay are set at 800 MHz, where the generator solves for the external inductance and the capacitance. A 40 ohm line was chosen to stay close to the 34 ohm drivers and terminations.

The delay and the coupling were chosen together to meet the specification's crosstalk limit. The skin impedance does not couple, so a short line would need coupling far above that of a real package. At 350 ps the same coupling gives -23.7 dB of far-end crosstalk.

## Results

The channel bench (benches/channel.sp) holds three circuits with 50 ohm at every port. The trace alone is driven on the victim with its neighbours terminated at both ends. The package has neighbour 1 driven at the a-end and the victim observed at the b-end pad. A 1 V pulse of one UI (625 ps at half height, 50 ps edges from 0 to 100%) drives the victim of chan_pkg in a transient run with a 1 ps step limit. The AC sweep runs from 5 MHz to 20 GHz in 5 MHz steps. tools/pulsecheck takes the AC response times the spectrum of the source waveform, transforms it back to the transient's own time points and prints the largest difference from the transient response as a share of the peak.

| Figure | Value | Limit |
|---|---|---|
| trace_loss_db | 4.198 dB | 4.0 to 4.4 dB |
| fext_db | -19.53 dB | -20.0 to -19.0 dB |
| pulse_fft_error_pct | 0.0075 % | 3 % at most |

These figures come from `signoff sim` on the channel bench at tt. The channel does not depend on the silicon corner, so the rows are held at tt only.

![Trace loss and far-end crosstalk](plots/channel.png)

The plot is drawn by doc/plots/channel_plot.py from channel_ac.dat of that run, and `make plots` draws it again from the run folder named by CHANNEL_RUN. The pad-to-pad response has a deep notch near 4.1 GHz, and the trace alone has a shallower one near 4.9 GHz. They come from the two propagation modes that carry the victim, which arrive half a period apart there. The notch is absent with the coupling set to zero.

## Section count

Transient and AC runs of the same ladder agree closely whatever the section count, so the pulse row does not set it. The count was set against a converged ladder instead. The transient pulse response of each shorter ladder was compared with the inverse transform of the AC response of a 64-section ladder, which itself lies within 0.16% of a 128-section ladder. The longer ladders were written by `changen --sections N`, run through the channel bench, and compared by pulsecheck given the AC file of one run and the transient file of the other.

| Sections | Error against 64 sections |
|---|---|
| 12 | 3.4 % |
| 14 | 2.7 % |
| 16 | 2.2 % |

Fourteen sections (26 ps each in the high-frequency limit) meet 3% with the 50 ps bench edges, and give 2.1% with 80 ps edges. Two chan_pkg instances driven over 256 bits with ideal 34 ohm sources took 25 s of transient time at a 5 ps step limit, about 0.1 s per bit.

## Caveats

- Dielectric branches sit on the capacitors to ref only. On the coupling capacitors they would add a fifth to the transient time, and their absence leaves the odd mode 0.09 dB short of loss at 800 MHz.
- Below 30 MHz the skin cells fall toward the DC resistance sooner than sqrt(f) would.
- With both neighbours inverted, the far-pad step of the victim crosses half height 88 ps earlier than with quiet neighbours (50 ohm ports). This is more than the 60 ps of crosstalk mode skew in the sampling budget.
