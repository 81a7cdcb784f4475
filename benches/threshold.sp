rx_frontend threshold and dead band from slow pad ramps about Vref, and rise-to-fall skew on far-pad edges

vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vdd}
vground vss 0 0

* bias with a real source impedance
ibias vdd ibias 50u
rbias vdd ibias 1meg

* reference from the copy of the rx_vref ladder cut down to the paths of codes 0, 36 and 63
* (benches/vref_paths.sp compares the two). The whole ladder's switch matrix, static at each code, took
* 70 Newton iterations a sweep point.
.include benches/vref_paths.spice
vselect0 select0 0 {vdd}
vselect0_b select0_b 0 0
vselect36 select36 0 0
vselect36_b select36_b 0 {vdd}
vselect63 select63 0 0
vselect63_b select63_b 0 {vdd}
xreference select0 select0_b select36 select36_b select63 select63_b vddq vss vref vref_paths

* pad through the terminated line, 34 ohm at each end in parallel
vpad source 0 pwl(0 {vdd} 1n {vdd})
rsource source pad 17

xfrontend pad vref clk_e clk_o ibias vdd vss q_e q_o rx_frontend
cq_e q_e vss 10f
cq_o q_o vss 10f

* kit mismatch coefficients of the input pairs' device types, read by the control section
vmismatch_lvt mismatch_lvt 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
vmismatch_svt mismatch_svt 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8}

* slicer clocks held low through 50 ohm, a bench inverter and the strobe buffer
* Both slicers share data_p and data_n, which swing rail to rail within microvolts of the pad, so their
* quasi-static decision is the sign of data_p - data_n.
vclock source_clock 0 {vdd}
rclock source_clock drive 50
xinverter_n inverted drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_p inverted drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_e inverted vdd vss clk_e rx_clkbuf
xbuffer_o inverted vdd vss clk_o rx_clkbuf

* the other seven slices and the clock wire
cwire_e clk_e vss 150f
cwire_o clk_o vss 150f
xload_e1 clk_e vdd vss rx_clkload
xload_e2 clk_e vdd vss rx_clkload
xload_e3 clk_e vdd vss rx_clkload
xload_e4 clk_e vdd vss rx_clkload
xload_e5 clk_e vdd vss rx_clkload
xload_e6 clk_e vdd vss rx_clkload
xload_e7 clk_e vdd vss rx_clkload
xload_o1 clk_o vdd vss rx_clkload
xload_o2 clk_o vdd vss rx_clkload
xload_o3 clk_o vdd vss rx_clkload
xload_o4 clk_o vdd vss rx_clkload
xload_o5 clk_o vdd vss rx_clkload
xload_o6 clk_o vdd vss rx_clkload
xload_o7 clk_o vdd vss rx_clkload

.option klu

* The pad ramps at 40 uV/ns, so a crossing lags the pad by under 30 uV at the chain's 0.7 ns delay. A DC
* sweep would be the same limit, but this ngspice in HSPICE mode solves every sweep point as a cold
* operating point, at 50 to 400 Newton iterations a point at tt and ff.
.option klu

.control
save v(vdd) v(vref) v(pad) v(xfrontend.level_p) v(xfrontend.level_n) v(xfrontend.data_p) v(xfrontend.data_n)
+ v(xfrontend.@mid_p@) v(xfrontend.@mid_n@) v(xfrontend.preamp_p) v(xfrontend.preamp_n)
save v(mismatch_lvt) v(mismatch_svt)
* input pair devices, which benches/threshold.sh finds in the netlist by their nets
@saves@
op
let supply = v(vdd)
set supplyv = "$&supply"
let half = supply / 2

* threshold sigma of one input device of each stage, as the kit's wrappers scale it: the low-threshold
* device by its area alone, the standard one by its size factor too (1.83 at 2/0.15 um). A device drawn
* as parallel units takes their total area and one unit's factor.
@size_first@
let sigma_first_mv = 1e3 * v(mismatch_lvt) / sqrt(width * length)
@size_second@
let factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / unit + 0.965) * (0.001 * 56 / (unit * length) + 0.999)
let sigma_second_mv = 1e3 * v(mismatch_svt) * factor / sqrt(width * length)
@size_level@
let factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / unit + 0.965) * (0.001 * 56 / (unit * length) + 0.999)
let sigma_level_mv = 1e3 * v(mismatch_svt) * factor / sqrt(width * length)
echo "sigma_first_mv = $&sigma_first_mv"
echo "sigma_second_mv = $&sigma_second_mv"
echo "sigma_level_mv = $&sigma_level_mv"
set halfv = "$&half"
set threshold = 0
set dead_band = 0
set headroom = 1
set gain_first = 1e9
set gain_both = 1e9

foreach code 0 36 63
  if $code = 36
    alter vselect0 dc = 0
    alter vselect0_b dc = $supplyv
    alter vselect36 dc = $supplyv
    alter vselect36_b dc = 0
  end
  if $code = 63
    alter vselect36 dc = 0
    alter vselect36_b dc = $supplyv
    alter vselect63 dc = $supplyv
    alter vselect63_b dc = 0
  end

* coarse ramp up over 40 mV either side at 1 mV/ns, to find the data crossing
  op
  let reference = v(vref)
  set referencev = "$&reference"
  let low = reference - 40e-3
  let high = reference + 40e-3
  alter @vpad[pwl] = [ 0 $&low 10n $&low 90n $&high ]
  tran 0.5n 90n 0 2n
  let data = v(xfrontend.data_p) - v(xfrontend.data_n)
  meas tran coarse_time when data=0 cross=1
  meas tran coarse find v(pad) at=coarse_time

* each input pair's headroom where that pair balances: the first stage where its outputs cross, the
* second where the pre-amplifier's do, each comparator of rx_level where its level output crosses mid-rail
  let first_out = v(xfrontend.@mid_p@) - v(xfrontend.@mid_n@)
  let both_out = v(xfrontend.preamp_p) - v(xfrontend.preamp_n)
  let level_p = v(xfrontend.level_p) - $halfv
  let level_n = v(xfrontend.level_n) - $halfv
  meas tran first_balance when first_out=0 cross=1 from=10n to=90n
  meas tran second_balance when both_out=0 cross=1 from=10n to=90n
  meas tran level_a_balance when level_n=0 cross=1 from=10n to=90n
  meas tran level_b_balance when level_p=0 cross=1 from=10n to=90n
@margins@
  let smallest = vecmin(margins)
  if smallest < $headroom
    set headroom = "$&smallest"
  end

* slow ramps up and down over 12 mV either side of it, which holds the level outputs' crossings of a
* mismatch sample too (up to 9 mV apart in the run at ss)
  let low = coarse - 12e-3
  let high = coarse + 12e-3
  alter @vpad[pwl] = [ 0 $&low 20n $&low 620n $&high 640n $&high 1240n $&low ]
  tran 1n 1240n 0 5n
  let data = v(xfrontend.data_p) - v(xfrontend.data_n)
  let level_p = v(xfrontend.level_p) - $halfv
  let level_n = v(xfrontend.level_n) - $halfv
  let offset = v(pad) - v(vref)

* first and last crossing of the data pair and of each level output at mid-rail, on each ramp
  set crossings = ( )
  set decisions = ( )
  foreach from 20n 640n
    let end_time = $from + 600n
    set to = "$&end_time"
    foreach signal data level_p level_n
      meas tran first_time when $signal=0 cross=1 from=$from to=$to
      meas tran last_time when $signal=0 cross=last from=$from to=$to
      meas tran first_offset find offset at=first_time
      meas tran last_offset find offset at=last_time
      set crossings = ( $crossings $&first_offset $&last_offset )
      if $signal eq data
        set decisions = ( $decisions $&first_offset $&last_offset )
      end
    end
  end

* threshold: the data crossing farthest from Vref; dead band: the span of every crossing
  let worst = 0
  let total = 0
  let count = 0
  foreach value $decisions
    if abs($value) > abs(worst)
      let worst = $value
    end
    let total = total + $value
    let count = count + 1
  end
  let lowest = 1
  let highest = -1
  foreach value $crossings
    if $value < lowest
      let lowest = $value
    end
    if $value > highest
      let highest = $value
    end
  end
  let spread = highest - lowest
  let worst_mv = 1e3 * worst
  let spread_mv = 1e3 * spread
  echo "code $code: threshold $&worst_mv mV, dead band $&spread_mv mV"
  if abs(worst) > abs($threshold)
    set threshold = "$&worst"
  end
  if $code = 36
    let centre = total / count
    set centre = "$&centre"
  end
  if spread > $dead_band
    set dead_band = "$&spread"
  end

* pre-amplifier gains over the up ramp, which stays in its linear range
  let first_out = v(xfrontend.@mid_p@) - v(xfrontend.@mid_n@)
  let both_out = v(xfrontend.preamp_p) - v(xfrontend.preamp_n)
  meas tran first_start find first_out at=20n
  meas tran first_end find first_out at=620n
  meas tran both_start find both_out at=20n
  meas tran both_end find both_out at=620n
  let first_gain = abs(first_end - first_start) / 24e-3
  let both_gain = abs(both_end - both_start) / 24e-3
  if first_gain < $gain_first
    set gain_first = "$&first_gain"
  end
  if both_gain < $gain_both
    set gain_both = "$&both_gain"
  end
end

let threshold_mv = 1e3 * $threshold
let centre_mv = 1e3 * $centre
let dead_band_mv = 1e3 * $dead_band
let headroom_mv = 1e3 * $headroom
let preamp_first_gain = $gain_first
let preamp_gain = $gain_both
echo "threshold_mv = $&threshold_mv"
echo "centre_mv = $&centre_mv"
echo "dead_band_mv = $&dead_band_mv"
echo "headroom_mv = $&headroom_mv"
echo "preamp_first_gain = $&preamp_first_gain"
echo "preamp_gain = $&preamp_gain"
.endc
.end
