tayra receive path delays and slicer aperture with the eight-slice clock load

.include spice/top/tayra_dq_rx.spice
.include spice/top/tayra_dqs_rx.spice
.include spice/top/tayra_clock_load.spice

* supplies, one for each block
vsupply_rx vdd_rx 0 {vdd}
vsupply_st vdd_st 0 {vdd}
vsupply_load vdd_load 0 {vdd}
vsupply_vref vddq_vref 0 {vdd}
vsupply_dqs_vref vddq_dqs_vref 0 {vdd}
vground vss 0 0

* bias currents with a real source impedance
ibias_rx vdd_rx ibias_rx 50u
rbias_rx vdd_rx ibias_rx 1meg
ibias_st vdd_st ibias_st 50u
rbias_st vdd_st ibias_st 1meg

* both ladders at code 36, near the far-pad mid level
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* Far pads behind the terminated line (34 ohm at each end in parallel), with the 200 fF pad and
* io_esd, swinging between VDDQ and 0.51 VDDQ with 120 ps edges. The strobe pulse repeats every
* 2.6 ns trial, and the control section times the DQ steps of each trial through the unit shape.
vshape shape 0 pwl(0 0 3n 0)
bdq source_dq 0 v = {0.51*vdd} + {0.49*vdd} * v(shape)
vdqs source_dqs 0 pwl(0 {0.51*vdd} 0.44n {0.51*vdd} 0.56n {vdd} 1.065n {vdd} 1.185n {0.51*vdd} 2.6n {0.51*vdd}) r=0
rdq source_dq dq_pad 17
rdqs source_dqs dqs_pad 17
cpad_dq dq_pad vss 200f
cpad_dqs dqs_pad vss 200f
xesd_dq dq_pad vddq_vref vss io_esd
xesd_dqs dqs_pad vddq_dqs_vref vss io_esd

xdq dq_pad code0 code1 code2 code3 code4 code5 clk_e clk_o ibias_rx q_e q_o vref_dq vddq_vref vdd_rx vss tayra_dq_rx
xdqs dqs_pad code0 code1 code2 code3 code4 code5 ibias_st clk_e clk_o vref_dqs vddq_dqs_vref vdd_st vss tayra_dqs_rx
xclock_load clk_e clk_o vdd_load vss tayra_clock_load
cq_e q_e vss 10f
cq_o q_o vss 10f

* The direct Newton solve of the operating point converges from these levels at every corner,
* where it otherwise fell back to dynamic gmin stepping (about 500 iterations at tt and 1,100 at ff).
* The receivers' inner nets carry their extracted names (xlevel_cmpa for xlevel.cmpa).
.nodeset v(clk_e)=0 v(clk_o)={vdd} v(ibias_rx)={0.42 * vdd} v(ibias_st)={0.42 * vdd} v(q_e)={vdd}
+ v(q_o)=0 v(vref_dq)={0.75 * vdd} v(vref_dqs)={0.80 * vdd}
.nodeset v(xdq.xfe.data_n)={vdd} v(xdq.xfe.data_p)=0 v(xdq.xfe.delayed_n)={vdd} v(xdq.xfe.delayed_p)=0
+ v(xdq.xfe.level_n)={vdd} v(xdq.xfe.level_p)=0 v(xdq.xfe.preamp_n)={vdd}
+ v(xdq.xfe.preamp_p)={0.75 * vdd} v(xdq.xfe.q_e_b)=0 v(xdq.xfe.q_o_b)={vdd}
+ v(xdq.xfe.slice_e_n)={vdd} v(xdq.xfe.slice_e_p)={vdd} v(xdq.xfe.slice_o_n)={vdd}
+ v(xdq.xfe.slice_o_p)=0 v(xdq.xfe.xbuffer_n_mid)=0 v(xdq.xfe.xbuffer_p_mid)={vdd}
+ v(xdq.xfe.xdelay_n_mid)=0 v(xdq.xfe.xdelay_p_mid)={vdd} v(xdq.xfe.xlatch_e_nq)={0.82 * vdd}
+ v(xdq.xfe.xlatch_e_nqb)=0 v(xdq.xfe.xlatch_o_nq)=0 v(xdq.xfe.xlatch_o_nqb)=0
+ v(xdq.xfe.xlevel_cmpa)={vdd} v(xdq.xfe.xlevel_cmpb)={0.27 * vdd} v(xdq.xfe.xlevel_gaina)=0
+ v(xdq.xfe.xlevel_gainb)={vdd} v(xdq.xfe.xlevel_mira)={0.47 * vdd}
+ v(xdq.xfe.xlevel_mirb)={0.54 * vdd} v(xdq.xfe.xlevel_sinka)={0.56 * vdd}
+ v(xdq.xfe.xlevel_sinkb)={0.49 * vdd} v(xdq.xfe.xlevel_taila)={0.38 * vdd}
+ v(xdq.xfe.xlevel_tailb)={0.25 * vdd} v(xdq.xfe.xpreamp_mid_n)={vdd}
+ v(xdq.xfe.xpreamp_mid_p)={0.76 * vdd} v(xdq.xfe.xpreamp_tail1)={0.30 * vdd}
+ v(xdq.xfe.xpreamp_tail2)={0.44 * vdd} v(xdq.xfe.xslicer_e_dn)={vdd}
+ v(xdq.xfe.xslicer_e_dp)={vdd} v(xdq.xfe.xslicer_e_tail)={0.80 * vdd}
+ v(xdq.xfe.xslicer_o_dn)={0.89 * vdd} v(xdq.xfe.xslicer_o_dp)=0 v(xdq.xfe.xslicer_o_tail)=0
.nodeset v(xdqs.xstrobe.level_n)={vdd} v(xdqs.xstrobe.level_p)=0 v(xdqs.xstrobe.preamp_n)={vdd}
+ v(xdqs.xstrobe.preamp_p)={0.75 * vdd} v(xdqs.xstrobe.xbuffer_e_mid)={vdd}
+ v(xdqs.xstrobe.xbuffer_o_mid)=0 v(xdqs.xstrobe.xlevel_cmpa)={vdd}
+ v(xdqs.xstrobe.xlevel_cmpb)={0.27 * vdd} v(xdqs.xstrobe.xlevel_gaina)=0
+ v(xdqs.xstrobe.xlevel_gainb)={vdd} v(xdqs.xstrobe.xlevel_mira)={0.47 * vdd}
+ v(xdqs.xstrobe.xlevel_mirb)={0.54 * vdd} v(xdqs.xstrobe.xlevel_sinka)={0.56 * vdd}
+ v(xdqs.xstrobe.xlevel_sinkb)={0.49 * vdd} v(xdqs.xstrobe.xlevel_taila)={0.38 * vdd}
+ v(xdqs.xstrobe.xlevel_tailb)={0.25 * vdd} v(xdqs.xstrobe.xpreamp_mid_n)={vdd}
+ v(xdqs.xstrobe.xpreamp_mid_p)={0.75 * vdd} v(xdqs.xstrobe.xpreamp_tail1)={0.34 * vdd}
+ v(xdqs.xstrobe.xpreamp_tail2)={0.44 * vdd}

.option klu

.control
let supply = 0
let half = 0
let trial = 2.6n
let low_rise = 0.30n
let high_rise = 0.60n
let low_fall = 0.93n
let high_fall = 1.23n
let skew_low_rise = 1
let skew_high_rise = 1
let skew_low_fall = 1
let skew_high_fall = 1
let shift_rise = 0
let shift_fall = 0
let delays = vector(4)
let step = 0
let start = 0
let trials = 5
let stop_time = trials * trial

* Each trial sends one DQS pulse (clk_e rises near 1.17 ns, clk_o near 1.84 ns into the trial at tt) and
* one DQ pulse, whose rising step is judged by slicer_e and falling step by slicer_o. The skew is
* the data crossing at the slicer inputs less the clock crossing, and the aperture is the skew at
* which the decision flips, found by bisection on the two step times at once. The two slicers are
* the same cell with the same loads.
* The five trials follow one another in a single transient, paused at the end of each to place
* the next DQ pulse, because each cold operating point of this deck needs about 600 iterations
* of gmin stepping.
save v(dq_pad) v(dqs_pad) v(vref_dq) v(vref_dqs) v(clk_e) v(clk_o) v(xdq.xfe.data_p) v(xdq.xfe.data_n)
+ v(xdq.xfe.slice_e_p) v(xdq.xfe.slice_e_n) v(xdq.xfe.slice_o_p) v(xdq.xfe.slice_o_n) v(vdd_rx)
while step < trials
  let start = step * trial
  let shift_rise = (low_rise + high_rise) / 2
  let shift_fall = (low_fall + high_fall) / 2
  let rise_at = start + shift_rise
  let fall_at = start + shift_fall
  let rise_end = rise_at + 120p
  let fall_end = fall_at + 120p
  alter @vshape[pwl] = [ 0 0 $&rise_at 0 $&rise_end 1 $&fall_at 1 $&fall_end 0 $&stop_time 0 ]
  delete all
  let end = start + trial
  stop when time > $&end
  if step = 0
    tran 5p $&stop_time 0 10p
  else
    resume
  end
  let supply = v(vdd_rx)[0]
  let half = supply / 2
  let data_diff = v(xdq.xfe.data_p) - v(xdq.xfe.data_n)
  let pad_dq = v(dq_pad) - v(vref_dq)
  let pad_dqs = v(dqs_pad) - v(vref_dqs)
  meas tran dqs_up when pad_dqs = 0 rise=1 td=$&start
  meas tran clk_e_up when v(clk_e) = $&half rise=1 td=$&start
  meas tran dqs_down when pad_dqs = 0 fall=1 td=$&start
  meas tran clk_o_up when v(clk_o) = $&half rise=1 td=$&start
  meas tran dq_up when pad_dq = 0 rise=1 td=$&start
  meas tran data_up when data_diff = 0 rise=1 td=$&start
  meas tran dq_down when pad_dq = 0 fall=1 td=$&start
  meas tran data_down when data_diff = 0 fall=1 td=$&start
  let sample_e = clk_e_up + 300p
  let sample_o = clk_o_up + 300p
  let slice_e = v(xdq.xfe.slice_e_p) - v(xdq.xfe.slice_e_n)
  let slice_o = v(xdq.xfe.slice_o_p) - v(xdq.xfe.slice_o_n)
  meas tran decide_e find slice_e at=$&sample_e
  meas tran decide_o find slice_o at=$&sample_o
  let skew_rise = data_up - clk_e_up
  let skew_fall = data_down - clk_o_up

* a decision that already took the new level means the data crossed before the sampling instant
  if decide_e > 0
    let low_rise = shift_rise
    let skew_low_rise = skew_rise
  else
    let high_rise = shift_rise
    let skew_high_rise = skew_rise
  end
  if decide_o < 0
    let low_fall = shift_fall
    let skew_low_fall = skew_fall
  else
    let high_fall = shift_fall
    let skew_high_fall = skew_fall
  end
  let delays[0] = data_up - dq_up
  let delays[1] = data_down - dq_down
  let delays[2] = clk_e_up - dqs_up
  let delays[3] = clk_o_up - dqs_down
  let step = step + 1
end

* both ends of each bracket must have been tried
if skew_low_rise > 0.5
  echo "path: the rising aperture lies outside the searched skews"
  quit 1
end
if skew_high_rise > 0.5
  echo "path: the rising aperture lies outside the searched skews"
  quit 1
end
if skew_low_fall > 0.5
  echo "path: the falling aperture lies outside the searched skews"
  quit 1
end
if skew_high_fall > 0.5
  echo "path: the falling aperture lies outside the searched skews"
  quit 1
end

let data_delay_rise_ps = 1e12 * delays[0]
let data_delay_fall_ps = 1e12 * delays[1]
let data_delay_ps = (data_delay_rise_ps + data_delay_fall_ps) / 2
let clock_delay_rise_ps = 1e12 * delays[2]
let clock_delay_fall_ps = 1e12 * delays[3]
let clock_delay_ps = (clock_delay_rise_ps + clock_delay_fall_ps) / 2
let aperture_rise_ps = 1e12 * (skew_low_rise + skew_high_rise) / 2
let aperture_fall_ps = 1e12 * (skew_low_fall + skew_high_fall) / 2
let aperture_ps = (aperture_rise_ps + aperture_fall_ps) / 2
echo "data_delay_ps = $&data_delay_ps"
echo "data_delay_rise_ps = $&data_delay_rise_ps"
echo "data_delay_fall_ps = $&data_delay_fall_ps"
echo "clock_delay_ps = $&clock_delay_ps"
echo "clock_delay_rise_ps = $&clock_delay_rise_ps"
echo "clock_delay_fall_ps = $&clock_delay_fall_ps"
echo "aperture_ps = $&aperture_ps"
echo "aperture_rise_ps = $&aperture_rise_ps"
echo "aperture_fall_ps = $&aperture_fall_ps"
echo "data_delay_ps = $&data_delay_ps" > figures.txt
echo "data_delay_rise_ps = $&data_delay_rise_ps" >> figures.txt
echo "data_delay_fall_ps = $&data_delay_fall_ps" >> figures.txt
echo "clock_delay_ps = $&clock_delay_ps" >> figures.txt
echo "clock_delay_rise_ps = $&clock_delay_rise_ps" >> figures.txt
echo "clock_delay_fall_ps = $&clock_delay_fall_ps" >> figures.txt
echo "aperture_ps = $&aperture_ps" >> figures.txt
echo "aperture_rise_ps = $&aperture_rise_ps" >> figures.txt
echo "aperture_fall_ps = $&aperture_fall_ps" >> figures.txt
.endc

.end
