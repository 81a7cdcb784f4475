tayra slicer clock to output against pad overdrive

vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vdd}
vground vss 0 0

* bias with a real source impedance
ibias vdd ibias 50u
rbias vdd ibias 1meg

* reference from the ladder at code 36, near the far-pad mid level
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
xvref code0 code1 code2 code3 code4 code5 vddq vss vref rx_vref
cvref vref vss 5f

* Pad at the reference plus or minus the overdrive, behind the terminated line (34 ohm at each
* end in parallel). The level changes ahead of each clk_e edge and its sign alternates, so
* every decision that resolves toggles q_e. Overdrives run from 100 mV down, because a missed step
* leaves q_e where the next, opposite step expects to find it, and every later step then reads as
* missed too.
vpadbase padbase 0 0
vpadstep source padbase pwl(0 -100m
+ 1.175n -100m 1.225n 100m 2.425n 100m 2.475n -100m 3.675n -100m 3.725n 40m
+ 4.925n 40m 4.975n -40m 6.175n -40m 6.225n 20m 7.425n 20m 7.475n -20m
+ 8.675n -20m 8.725n 10m 9.925n 10m 9.975n -10m 11.175n -10m 11.225n 5m
+ 12.425n 5m 12.475n -5m 13.675n -5m 13.725n 2m 14.925n 2m 14.975n -2m)
rsource source pad 17

xfrontend pad vref clk_e clk_o ibias vdd vss q_e q_o rx_frontend
cq_e q_e vss 10f
cq_o q_o vss 10f

* slicer clocks through 50 ohm, 50 ps edges, a bench inverter and the strobe buffer
vclock_e source_e 0 pulse({vdd} 0 0.5n 50p 50p 575p 1.25n)
vclock_o source_o 0 pulse({vdd} 0 1.125n 50p 50p 575p 1.25n)
rclock_e source_e drive_e 50
rclock_o source_o drive_o 50
xinverter_en inverted_e drive_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_ep inverted_e drive_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinverter_on inverted_o drive_o vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_op inverted_o drive_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_e inverted_e vdd vss clk_e rx_clkbuf
xbuffer_o inverted_o vdd vss clk_o rx_clkbuf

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

* Both operating points start from these levels, at which the direct Newton solve converges at
* every corner. Source stepping stays as the fallback, because at ff dynamic gmin stepping failed
* and true gmin stepping then took about 2,500 iterations for each of them.
* The front end's inner nets carry their extracted names (xlevel_cmpa for xlevel.cmpa).
.nodeset v(clk_e)=0 v(clk_o)=0 v(drive_e)={vdd} v(drive_o)={vdd} v(ibias)={0.42 * vdd} v(inverted_e)=0
+ v(inverted_o)=0 v(q_e)=0 v(q_o)=0 v(vref)={0.75 * vdd} v(xbuffer_e.mid)={vdd}
+ v(xbuffer_o.mid)={vdd} v(xfrontend.data_n)={vdd} v(xfrontend.data_p)=0
+ v(xfrontend.delayed_n)={vdd} v(xfrontend.delayed_p)=0 v(xfrontend.level_n)={vdd}
+ v(xfrontend.level_p)=0 v(xfrontend.preamp_n)={vdd} v(xfrontend.preamp_p)={0.76 * vdd}
+ v(xfrontend.q_e_b)={vdd} v(xfrontend.q_o_b)={vdd} v(xfrontend.slice_e_n)={vdd}
+ v(xfrontend.slice_e_p)={vdd} v(xfrontend.slice_o_n)={vdd} v(xfrontend.slice_o_p)={vdd}
+ v(xfrontend.xbuffer_n_mid)=0 v(xfrontend.xbuffer_p_mid)={vdd} v(xfrontend.xdelay_n_mid)=0
+ v(xfrontend.xdelay_p_mid)={vdd} v(xfrontend.xlatch_e_nq)=0
+ v(xfrontend.xlatch_e_nqb)={0.81 * vdd} v(xfrontend.xlatch_o_nq)=0
+ v(xfrontend.xlatch_o_nqb)={0.81 * vdd} v(xfrontend.xlevel_cmpa)={vdd}
+ v(xfrontend.xlevel_cmpb)={0.28 * vdd} v(xfrontend.xlevel_gaina)=0
+ v(xfrontend.xlevel_gainb)={vdd} v(xfrontend.xlevel_mira)={0.47 * vdd}
+ v(xfrontend.xlevel_mirb)={0.54 * vdd} v(xfrontend.xlevel_sinka)={0.55 * vdd}
+ v(xfrontend.xlevel_sinkb)={0.49 * vdd} v(xfrontend.xlevel_taila)={0.38 * vdd}
+ v(xfrontend.xlevel_tailb)={0.26 * vdd} v(xfrontend.xpreamp_mid_n)={0.94 * vdd}
+ v(xfrontend.xpreamp_mid_p)={0.81 * vdd} v(xfrontend.xpreamp_tail1)={0.31 * vdd}
+ v(xfrontend.xpreamp_tail2)={0.40 * vdd} v(xfrontend.xslicer_e_dn)={vdd}
+ v(xfrontend.xslicer_e_dp)={vdd} v(xfrontend.xslicer_e_tail)={0.79 * vdd}
+ v(xfrontend.xslicer_o_dn)={vdd} v(xfrontend.xslicer_o_dp)={vdd}
+ v(xfrontend.xslicer_o_tail)={0.79 * vdd}
.option klu gminsteps=0

.control
set wr_singlescale
set wr_vecnames
let overdrive = vector(6)
let overdrive[0] = 2
let overdrive[1] = 5
let overdrive[2] = 10
let overdrive[3] = 20
let overdrive[4] = 40
let overdrive[5] = 100
let delay = vector(6)
let wrong = 0
let k = 0
let edge = 0
let sign = 0
let slowest = 0
let expected = 0
let supply = 0
let reference = 0

op
let supply = v(vdd)
let reference = v(vref)
alter vpadbase dc = $&reference

* The clocks follow the front end's own delay. A short transient finds when the data pair crosses
* after the first 100 mV step, and both clocks then move so that each level reaches the data pair
* 150 ps before its clk_e edge. They stood at a fixed 700 ps after the pad's step, which the drawn
* front end's delay at ss exceeds.
save v(clk_e) v(q_e) v(pad) v(vref) v(xfrontend.data_p) v(xfrontend.data_n)
tran 5p 2.4n 0 20p
let data = v(xfrontend.data_p) - v(xfrontend.data_n)
meas tran data_first when data = 0 cross=1 from=1.2n
let shift = data_first - 1.2n + 150p - 700p
let start_e = 0.5n + shift
let start_o = 1.125n + shift
let stop_at = 16.4n + shift
if start_e < 0
  echo "error: the front end's delay leaves no room for the first clock edge"
  quit 1
end
set supplyv = "$&supply"
set start_ev = "$&start_e"
set start_ov = "$&start_o"
set stopv = "$&stop_at"
destroy all
alter @vclock_e[pulse] = [ $supplyv 0 $start_ev 50p 50p 575p 1.25n ]
alter @vclock_o[pulse] = [ $supplyv 0 $start_ov 50p 50p 575p 1.25n ]
save v(clk_e) v(q_e) v(pad) v(vref)
tran 5p $stopv 0 20p
let half = const.supply / 2

* clk_e edges 2 to 13 decide +od, -od for each overdrive, largest first; edge 1 sets q_e low
while k < 6
  let slowest = 0
  let sign = 0
  while sign < 2
    let edge = 13 - 2 * k - (1 - sign)
    meas tran clock_edge when v(clk_e) = $&half rise=$&edge
    let output_edge = 0
    meas tran output_edge when v(q_e) = $&half cross=1 from=$&clock_edge
    let late = clock_edge + 600e-12
    meas tran final find v(q_e) at=$&late
    let expected = 1 - sign
    let decided = 0
    if final > half
      let decided = 1
    end
    let spent = (output_edge - clock_edge) * 1e12
    if output_edge < clock_edge
      let spent = 1000
    end
    if spent > 600
      let spent = 1000
    end
    if decided <> expected
      let spent = 1000
    end
    if spent = 1000
      let wrong = wrong + 1
    end
    if spent > slowest
      let slowest = spent
    end
    let sign = sign + 1
  end
  let delay[k] = slowest
  let k = k + 1
end

* table: the slower of the two signs at each overdrive
setplot new
let overdrive_mv = const.overdrive
let clk_to_q_ps = const.delay
setscale overdrive_mv
wrdata slicer.dat clk_to_q_ps

let clk_to_q_2mv_ps = clk_to_q_ps[0]
let clk_to_q_40mv_ps = clk_to_q_ps[4]
let clk_to_q_100mv_ps = clk_to_q_ps[5]
let slicer_wrong_decisions = const.wrong
echo "clk_to_q_2mv_ps = $&clk_to_q_2mv_ps"
echo "clk_to_q_40mv_ps = $&clk_to_q_40mv_ps"
echo "clk_to_q_100mv_ps = $&clk_to_q_100mv_ps"
echo "slicer_wrong_decisions = $&slicer_wrong_decisions"
.endc

.end
