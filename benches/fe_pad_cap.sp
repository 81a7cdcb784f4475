rx_frontend pad capacitance at 800 MHz, pad at and about Vref, clocks low

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {0.755 * vdd}
vinput pad vref dc 0 ac 1

* bias with a real source impedance
ibias vdd ibias 50u
rbias vdd ibias 1meg

* slicers held in precharge
vclock_e clk_e 0 0
vclock_o clk_o 0 0

xfrontend pad vref clk_e clk_o ibias vdd vss q_e q_o rx_frontend
cq_e q_e vss 10f
cq_o q_o vss 10f

.control
op
let supply = v(vdd)
set supplyv = "$&supply"
set worstv = 0
set swingv = 0

* Vref at the 55, 75.5 and 90 % taps. The figure is taken with the pad at Vref, where the front end decides,
* and the swing figure with the pad also 100 mV either side of it.
foreach level 0.55 0.755 0.9
  let reference = $level * $supplyv
  alter vreference dc = $&reference
  foreach offset -0.1 0 0.1
    alter vinput dc = $offset
    op
    ac lin 1 800e6 800e6
    let cin = abs(imag(i(vinput))) / (2 * pi * 800e6)
    let previous = $swingv
    if cin > previous
      set swingv = "$&cin"
    end
    let previous = $worstv
    if $offset = 0 and cin > previous
      set worstv = "$&cin"
    end
    destroy all
  end
end

let pad_cap_ff = $worstv * 1e15
let pad_cap_swing_ff = $swingv * 1e15
echo "pad_cap_ff = $&pad_cap_ff"
echo "pad_cap_swing_ff = $&pad_cap_swing_ff"
* cpu_s from /proc, because this ngspice's rusage counts wall time
shell $ROOT/build/bin/cputime --ancestor ngspice || echo error: no cpu time for this run
.endc

.end
