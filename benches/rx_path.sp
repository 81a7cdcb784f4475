rx_frontend and rx_strobe on a PRBS pattern with the eight-slice clock load

* supplies, one for each block
vsupply_fe vdd_fe 0 {vdd}
vsupply_st vdd_st 0 {vdd}
vsupply_load vdd_load 0 {vdd}
vground vss 0 0

* bias currents with a real source impedance
ibias_fe vdd_fe ibias_fe 50u
rbias_fe vdd_fe ibias_fe 1meg
ibias_st vdd_st ibias_st 50u
rbias_st vdd_st ibias_st 1meg

* references at the trained mid level, ideal to keep the run short
vreference_dq vref_dq 0 {0.755*vdd}
vreference_dqs vref_dqs 0 {0.755*vdd}

* far-pad waveforms, DQS 0.5 UI after DQ
vdq dq_pad 0 pwl(
+ 0.0000n {vdd} 5.2100n {vdd} 5.2900n {0.51*vdd} 8.9600n {0.51*vdd} 9.0400n {vdd} 9.5850n {vdd}
+ 9.6650n {0.51*vdd} 12.7100n {0.51*vdd} 12.7900n {vdd} 13.9600n {vdd} 14.0400n {0.51*vdd} 16.4600n {0.51*vdd}
+ 16.5400n {vdd} 17.0850n {vdd} 17.1650n {0.51*vdd} 17.7100n {0.51*vdd} 17.7900n {vdd} 18.3350n {vdd}
+ 18.4150n {0.51*vdd} 20.2100n {0.51*vdd} 20.2900n {vdd} 22.7100n {vdd} 22.7900n {0.51*vdd} 23.9600n {0.51*vdd}
+ 24.0400n {vdd} 24.5850n {vdd} 24.6650n {0.51*vdd} 26.4600n {0.51*vdd} 26.5400n {vdd} 27.0850n {vdd}
+ 27.1650n {0.51*vdd} 27.7100n {0.51*vdd} 27.7900n {vdd} 28.9600n {vdd} 29.0400n {0.51*vdd} 30.2100n {0.51*vdd}
+ 30.2900n {vdd} 32.0850n {vdd} 32.1650n {0.51*vdd} 32.7100n {0.51*vdd} 32.7900n {vdd} 33.3350n {vdd}
+ 33.4150n {0.51*vdd})
vdqs dqs_pad 0 pulse({0.51*vdd} {vdd} 1.7725n 80p 80p 545p 1.25n)

xfrontend dq_pad vref_dq clk_e clk_o ibias_fe vdd_fe vss q_e q_o rx_frontend
xstrobe dqs_pad vref_dqs ibias_st vdd_st vss clk_e clk_o rx_strobe

* deserialiser inputs
cq_e q_e vss 10f
cq_o q_o vss 10f

* clock wire across eight slices, estimated
cwire_e clk_e vss 150f
cwire_o clk_o vss 150f

* the seven other slices on each clock phase
xdummy_e1 vdd_load vss clk_e vdd_load vss dummy_e1_p dummy_e1_n rx_slicer
xhold_e1 dummy_e1_n dummy_e1_p vdd_load vss hold_e1 hold_e1_b rx_srlatch
xdummy_e2 vdd_load vss clk_e vdd_load vss dummy_e2_p dummy_e2_n rx_slicer
xhold_e2 dummy_e2_n dummy_e2_p vdd_load vss hold_e2 hold_e2_b rx_srlatch
xdummy_e3 vdd_load vss clk_e vdd_load vss dummy_e3_p dummy_e3_n rx_slicer
xhold_e3 dummy_e3_n dummy_e3_p vdd_load vss hold_e3 hold_e3_b rx_srlatch
xdummy_e4 vdd_load vss clk_e vdd_load vss dummy_e4_p dummy_e4_n rx_slicer
xhold_e4 dummy_e4_n dummy_e4_p vdd_load vss hold_e4 hold_e4_b rx_srlatch
xdummy_e5 vdd_load vss clk_e vdd_load vss dummy_e5_p dummy_e5_n rx_slicer
xhold_e5 dummy_e5_n dummy_e5_p vdd_load vss hold_e5 hold_e5_b rx_srlatch
xdummy_e6 vdd_load vss clk_e vdd_load vss dummy_e6_p dummy_e6_n rx_slicer
xhold_e6 dummy_e6_n dummy_e6_p vdd_load vss hold_e6 hold_e6_b rx_srlatch
xdummy_e7 vdd_load vss clk_e vdd_load vss dummy_e7_p dummy_e7_n rx_slicer
xhold_e7 dummy_e7_n dummy_e7_p vdd_load vss hold_e7 hold_e7_b rx_srlatch
xdummy_o1 vdd_load vss clk_o vdd_load vss dummy_o1_p dummy_o1_n rx_slicer
xhold_o1 dummy_o1_n dummy_o1_p vdd_load vss hold_o1 hold_o1_b rx_srlatch
xdummy_o2 vdd_load vss clk_o vdd_load vss dummy_o2_p dummy_o2_n rx_slicer
xhold_o2 dummy_o2_n dummy_o2_p vdd_load vss hold_o2 hold_o2_b rx_srlatch
xdummy_o3 vdd_load vss clk_o vdd_load vss dummy_o3_p dummy_o3_n rx_slicer
xhold_o3 dummy_o3_n dummy_o3_p vdd_load vss hold_o3 hold_o3_b rx_srlatch
xdummy_o4 vdd_load vss clk_o vdd_load vss dummy_o4_p dummy_o4_n rx_slicer
xhold_o4 dummy_o4_n dummy_o4_p vdd_load vss hold_o4 hold_o4_b rx_srlatch
xdummy_o5 vdd_load vss clk_o vdd_load vss dummy_o5_p dummy_o5_n rx_slicer
xhold_o5 dummy_o5_n dummy_o5_p vdd_load vss hold_o5 hold_o5_b rx_srlatch
xdummy_o6 vdd_load vss clk_o vdd_load vss dummy_o6_p dummy_o6_n rx_slicer
xhold_o6 dummy_o6_n dummy_o6_p vdd_load vss hold_o6 hold_o6_b rx_srlatch
xdummy_o7 vdd_load vss clk_o vdd_load vss dummy_o7_p dummy_o7_n rx_slicer
xhold_o7 dummy_o7_n dummy_o7_p vdd_load vss hold_o7 hold_o7_b rx_srlatch

.control
save v(dq_pad) v(dqs_pad) v(clk_e) v(clk_o) v(q_e) v(q_o) v(xfrontend.data_p) v(xfrontend.data_n) vsupply_fe#branch vsupply_st#branch v(vdd_fe)
tran 5p 36n
let supply = vecmax(v(vdd_fe))
let vmid = 0.755 * supply
let vhalf = 0.5 * supply
let ui = 625e-12
let t0 = 4e-9
let datadiff = v(xfrontend.data_p) - v(xfrontend.data_n)

* path delays
let tstart = t0 + 20 * ui
meas tran dqs_rise when v(dqs_pad) = $&vmid rise=1 td=$&tstart
meas tran clk_e_rise when v(clk_e) = $&vhalf rise=1 td=$&dqs_rise
meas tran dqs_fall when v(dqs_pad) = $&vmid fall=1 td=$&tstart
meas tran clk_o_rise when v(clk_o) = $&vhalf rise=1 td=$&dqs_fall
meas tran dq_rise when v(dq_pad) = $&vmid rise=1 td=$&tstart
meas tran data_rise when datadiff = 0 rise=1 td=$&dq_rise
meas tran dq_fall when v(dq_pad) = $&vmid fall=1 td=$&tstart
meas tran data_fall when datadiff = 0 fall=1 td=$&dq_fall
let clock_e_delay = clk_e_rise - dqs_rise
let clock_o_delay = clk_o_rise - dqs_fall
let data_rise_delay = data_rise - dq_rise
let data_fall_delay = data_fall - dq_fall
let data_delay = (data_rise_delay + data_fall_delay) / 2
let worst = data_delay - clock_e_delay
if abs(data_delay - clock_o_delay) > abs(worst)
  let worst = data_delay - clock_o_delay
end
let strobe_skew_ps = worst * 1e12
let path_delay_ps = clock_e_delay * 1e12

* duty error between the two clock phases
let strobe_duty_error_ui = abs(clk_o_rise - clk_e_rise - ui) / ui

* supply currents over the pattern
let tend = t0 + 48 * ui
meas tran fe_supply avg i(vsupply_fe) from=$&t0 to=$&tend
meas tran st_supply avg i(vsupply_st) from=$&t0 to=$&tend
let rx_current_ma = -1000 * fe_supply
let strobe_current_ma = -1000 * st_supply

echo "strobe_skew_ps = $&strobe_skew_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "strobe_duty_error_ui = $&strobe_duty_error_ui"
echo "rx_current_ma = $&rx_current_ma"
echo "strobe_current_ma = $&strobe_current_ma"

* bit decisions, read just before the next clock of the same phase
set checkdelay = "$&clock_e_delay"
set threshold = "$&vhalf"
linearize v(q_e) v(q_o)
compose sent values 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0
let qe = v(q_e)
let qo = v(q_o)
let step = time[1] - time[0]
let errors = 0
let count = 0
let k = 2
while k < 48
  let tcheck = 4e-9 + (k + 2.5) * 625e-12 + $checkdelay - 20e-12
  let position = floor(tcheck / step)
  if k - 2 * floor(k / 2) = 0
    let level = qe[$&position]
  else
    let level = qo[$&position]
  end
  let decided = 0
  if level > $threshold
    let decided = 1
  end
  if decided <> sent[$&k]
    let errors = errors + 1
  end
  let count = count + 1
  let k = k + 1
end
let rx_errors = errors
let rx_bits = count
echo "rx_errors = $&rx_errors"
echo "rx_bits = $&rx_bits"
.endc

.end
