rx_frontend resolve time at Vref +-40 mV, both slicers, three reference codes

vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vdd}
vground vss 0 0

* bias with a real source impedance
ibias vdd ibias 50u
rbias vdd ibias 1meg

* reference ladder, code set in the control section
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
xvref code0 code1 code2 code3 code4 code5 vddq vss vref rx_vref

* pad at the reference +-40 mV, two clock periods each way
* each level spans one rising edge of each clock, so every slicer decision differs from its last one.
vpadbase padbase 0 0
vpadstep pad padbase pulse(-40m 40m 2.413n 50p 50p 1.2n 2.5n)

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

.control
save v(vdd) v(vref) v(pad) v(padbase) v(clk_e) v(clk_o) v(q_e) v(q_o)
op
let supply = v(vdd)
set supplyv = "$&supply"
set worst = 0
set wrong = 0

foreach code 0 36 63
  if $code = 36
    alter vcode2 dc = $supplyv
    alter vcode5 dc = $supplyv
  end
  if $code = 63
    alter vcode0 dc = $supplyv
    alter vcode1 dc = $supplyv
    alter vcode3 dc = $supplyv
    alter vcode4 dc = $supplyv
  end
  op
  let reference = v(vref)
  alter vpadbase dc = $&reference
  tran 2p 7.6n
  linearize v(clk_e) v(clk_o) v(q_e) v(q_o) v(pad) v(padbase)
  let half = $supplyv / 2
  let step = v(pad) - v(padbase)

* every rising clock edge after 2.8 ns must toggle its q the right way, in 2 ps steps
  foreach phase 0 1
    if $phase = 0
      let clock = v(clk_e)
      let output = v(q_e)
    else
      let clock = v(clk_o)
      let output = v(q_o)
    end
    let position = 1400
    while clock[position] > half
      let position = position + 1
    end
    while position < 3500
      let waiting = 1
      while waiting = 1
        let position = position + 1
        let waiting = 0
        if clock[position] < half
          let waiting = 1
        end
        if position > 3700
          let waiting = 0
        end
      end
      if position < 3500
        let expected = 0
        if step[position - 200] > 0
          let expected = 1
        end
        let before = output[position - 5]
        let index = position
        let found = 0
        let searching = 1
        while searching = 1
          if (output[index] - half) * (before - half) < 0
            let found = 1
            let searching = 0
          else
            let index = index + 1
            if index > position + 300
              let searching = 0
            end
          end
        end
        let decided = 0
        if output[index] > half
          let decided = 1
        end
        let resolve = 2 * (index - position)
        if found = 0
          let resolve = 1000
        end
        if decided <> expected
          let resolve = 1000
        end
        if resolve > $worst
          set worst = "$&resolve"
        end
        if resolve = 1000
          let count = $wrong + 1
          set wrong = "$&count"
        end
      end
      let waiting = 1
      while waiting = 1
        let position = position + 1
        let waiting = 0
        if clock[position] > half
          let waiting = 1
        end
        if position > 3700
          let waiting = 0
        end
      end
    end
  end
end

let t_resolve_ps = $worst
let wrong_decisions = $wrong
echo "t_resolve_ps = $&t_resolve_ps"
echo "wrong_decisions = $&wrong_decisions"
.endc

.end
