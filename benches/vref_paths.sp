rx_vref against the three-code copy of its ladder in the resolve testbench

vsupply_q vddq 0 {vdd}
vground vss 0 0

* the cell, code set in the control section
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
xvref code0 code1 code2 code3 code4 code5 vddq vss vref_cell rx_vref

* the copy
.include benches/vref_paths.spice
vselect0 select0 0 {vdd}
vselect0_b select0_b 0 0
vselect36 select36 0 0
vselect36_b select36_b 0 {vdd}
vselect63 select63 0 0
vselect63_b select63_b 0 {vdd}
xpaths select0 select0_b select36 select36_b select63 select63_b vddq vss vref_copy vref_paths

* pre-amplifier gates and a unit ac current into each output
cgate_cell vref_cell vss 30f
cgate_copy vref_copy vss 30f
iprobe_cell vss vref_cell dc 0 ac 1
iprobe_copy vss vref_copy dc 0 ac 1

.control
op
let supply = v(vddq)
set supplyv = "$&supply"
set reference_worst = 0
set resistance_worst = 0
set impedance_worst = 0

foreach code 0 36 63
  if $code = 36
    alter vcode2 dc = $supplyv
    alter vcode5 dc = $supplyv
    alter vselect0 dc = 0
    alter vselect0_b dc = $supplyv
    alter vselect36 dc = $supplyv
    alter vselect36_b dc = 0
  end
  if $code = 63
    alter vcode0 dc = $supplyv
    alter vcode1 dc = $supplyv
    alter vcode3 dc = $supplyv
    alter vcode4 dc = $supplyv
    alter vselect36 dc = 0
    alter vselect36_b dc = $supplyv
    alter vselect63 dc = $supplyv
    alter vselect63_b dc = 0
  end

  op
  let cell = v(vref_cell)
  let copy = v(vref_copy)
  let difference = abs(cell - copy) * 1e6
  if difference > $reference_worst
    set reference_worst = "$&difference"
  end
  set reference_cell = "$&cell"

* source resistance, then the impedance below and above 200 MHz, where a 4.6 ns transient starts to see it
  ac lin 1 1k 1k
  let resistance = mag(v(vref_cell)) / 1000
  let resistance_error = mag(v(vref_cell) - v(vref_copy)) / mag(v(vref_cell)) * 100
  if resistance_error > $resistance_worst
    set resistance_worst = "$&resistance_error"
  end
  set resistance_cell = "$&resistance"
  ac dec 10 1k 200meg
  let slow = vecmax(mag(v(vref_cell) - v(vref_copy)) / mag(v(vref_cell))) * 100
  set slow_error = "$&slow"
  ac dec 10 200meg 10g
  let fast = vecmax(mag(v(vref_cell) - v(vref_copy)) / mag(v(vref_cell))) * 100
  if fast > $impedance_worst
    set impedance_worst = "$&fast"
  end
  echo "code $code: $reference_cell V, $resistance_cell kohm, impedance $slow_error % apart below 200 MHz and $&fast % above"
end

let reference_error_uv = $reference_worst
let resistance_error_pct = $resistance_worst
let impedance_error_pct = $impedance_worst
echo "reference_error_uv = $&reference_error_uv"
echo "resistance_error_pct = $&resistance_error_pct"
echo "impedance_error_pct = $&impedance_error_pct"
.endc

.end
