rx_frontend resolve time at Vref +-40 mV, both slicers, three reference codes

vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vdd}
vground vss 0 0

* bias with a real source impedance
ibias vdd ibias 50u
rbias vdd ibias 1meg

* reference, a copy of the rx_vref ladder cut down to the paths of codes 0, 36 and 63
* The decoder is static at each code, so bench levels drive the select lines. The 296 transistors of rx_vref would
* set the cost of every time point, and the copy keeps 24 of them with the same tap and source resistance
* (benches/vref_paths.sp compares the two).
.include benches/vref_paths.spice
vselect0 select0 0 {vdd}
vselect0_b select0_b 0 0
vselect36 select36 0 0
vselect36_b select36_b 0 {vdd}
vselect63 select63 0 0
vselect63_b select63_b 0 {vdd}
xreference select0 select0_b select36 select36_b select63 select63_b vddq vss vref vref_paths

* pad at the reference +-40 mV through 34 ohm
* The pad starts above the reference. Gmin stepping raises vref from zero, and an operating point in which vref
* has to pass a pad held below it fails at ff and falls back to ngspice's transient op.
* Each level spans one rising edge of each clock, so every decision after the first differs from the one before.
* The control section moves the first step to the front end's own delay.
vpadbase padbase 0 {vdd}
vpadstep source_pad padbase pulse(40m -40m 1.127n 50p 50p 1.2n 2.5n)
rpad source_pad pad 34

xfrontend pad vref clk_e clk_o ibias vdd vss q_e q_o rx_frontend
cq_e q_e vss 10f
cq_o q_o vss 10f

* both latches hold a one at the start, as after the idle line
* Without it the operating point can land on the latch's metastable state, which leaves its inner nodes
* unsettled and moves the first falling q by up to 3 ps from code to code.
.ic v(q_e)={vdd} v(q_o)={vdd}

* slicer clocks through 50 ohm, 50 ps edges, a bench inverter and the strobe buffer
vclock_e source_e 0 pulse({vdd} 0 0.5n 50p 50p 575p 1.25n)
vclock_o source_o 0 pulse({vdd} 0 1.125n 50p 50p 575p 1.25n)
rclock_e source_e drive_e 50
rclock_o source_o drive_o 50
xinverter_en inverted_e drive_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_ep inverted_e drive_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinverter_on inverted_o drive_o vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter_op inverted_o drive_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The strobe's clock buffers and the other slices' clock gates are drawn here from kit devices with
* rx_clkbuf's and rx_clkload's sizes, so that the front end is the deck's only cell and its drawn
* netlist is what the resolve rows judge.
xbuffer_e1n middle_e inverted_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_e1p middle_e inverted_e vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuffer_e2n clk_e middle_e vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_e2p clk_e middle_e vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbuffer_o1n middle_o inverted_o vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_o1p middle_o inverted_o vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuffer_o2n clk_o middle_o vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_o2p clk_o middle_o vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* the other seven slices and the clock wire
cwire_e clk_e vss 150f
cwire_o clk_o vss 150f
xload_en vss clk_e vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=7 m=7
xload_ep vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=28 m=28
xload_on vss clk_o vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=7 m=7
xload_op vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=28 m=28

* trtol=1 lets the truncation error set the step at the edges, and the 50 ps cap covers the quiet spans
.option klu trtol=1

.control
save v(vdd) v(vref) v(pad) v(clk_e) v(clk_o) v(q_e) v(q_o) v(xfrontend.data_p) v(xfrontend.data_n)
set supplyv = 0
set worst = 0
set wrong = 0

* The pad's first step is placed so that the data pair crosses 250 ps ahead of clk_e's second rising
* edge, as the strobe places it in the link, because the pad-to-slicer delay differs by several
* hundred picoseconds between the corners. A short transient at code 0 measures that delay first. The
* level then holds for 1 ns after the crossing, past clk_o's edge and its 300 ps window.
op
let supply = v(vdd)
set supplyv = "$&supply"
let reference = v(vref)
alter vpadbase dc = $&reference
tran 1p 2.6n 0 50p
let half = $supplyv / 2
let data = v(xfrontend.data_p) - v(xfrontend.data_n)
meas tran data_first when data = 0 cross=1 from=1.127n
meas tran clock_second when v(clk_e) = $&half rise=2
let step_at = clock_second - 250p - (data_first - 1.127n)
if step_at < 0.2n
  echo "error: the pad-to-slicer delay leaves no room for the first step"
  quit 1
end
alter @vpadstep[pulse] = [ 40m -40m $&step_at 50p 50p 1.2n 2.5n ]
alter vpadbase dc = $supplyv
destroy all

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

* reference with the pad high, then the pad about it
  if $code > 0
    alter vpadbase dc = $supplyv
  end
  op
  let supply = v(vdd)
  set supplyv = "$&supply"
  let reference = v(vref)
  alter vpadbase dc = $&reference
  tran 1p 4.6n 0 50p
  let half = $supplyv / 2

* the second rising edge of each clock decides -40 mV and the third +40 mV
  foreach slicer e o
    foreach edge 2 3
      meas tran clock_edge when v(clk_$slicer) = $&half rise=$edge
      let window = clock_edge + 600p
      meas tran q_before find v(q_$slicer) at=$&clock_edge
      meas tran q_after find v(q_$slicer) at=$&window
      let q_edge = 0
      meas tran q_edge when v(q_$slicer) = $&half cross=1 from=$&clock_edge to=$&window
      if $edge = 2
        set level = -40
        let right = (q_before gt half) and (q_after lt half) and (q_edge gt clock_edge)
      else
        set level = +40
        let right = (q_before lt half) and (q_after gt half) and (q_edge gt clock_edge)
      end
      let resolve = 1000
      if right
        let resolve = (q_edge - clock_edge) * 1e12
      else
        let count = $wrong + 1
        set wrong = "$&count"
      end
      echo "code $code, slicer $slicer, pad $level mV: $&resolve ps"
      if resolve > $worst
        set worst = "$&resolve"
      end
    end
  end
end

let t_resolve_ps = $worst
let wrong_decisions = $wrong
echo "t_resolve_ps = $&t_resolve_ps"
echo "wrong_decisions = $&wrong_decisions"
rusage totiter traniter tranpoints
* cpu_s from /proc, because this ngspice's rusage counts wall time
shell $ROOT/build/bin/cputime --ancestor ngspice || echo error: no cpu time for this run
.endc

.end
