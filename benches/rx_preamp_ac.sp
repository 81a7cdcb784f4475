rx_preamp gain and bandwidth

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {0.755*vdd}
vinput pad vref dc 0 ac 1

* bias with a real source impedance
ibias vdd ibias 50u
rbias vdd ibias 1meg

xpreamp pad vref ibias vdd vss outp outn rx_preamp

* real next stages
xlevel outp outn ibias vdd vss levelp leveln rx_level
xbufferp levelp vdd vss bufp rx_clkbuf
xbuffern leveln vdd vss bufn rx_clkbuf
cloadp bufp vss 200f
cloadn bufn vss 200f

.control
op
let supply = v(vdd)
set supplyv = "$&supply"
set gainmin = 1e15
set bandwidthmin = 1e15

* gain and bandwidth at the 55, 75.5 and 90 % levels
foreach level 0.55 0.755 0.9
  let vrefnew = $level * $supplyv
  alter vreference dc = $&vrefnew
  op
  let offset = v(outp) - v(outn)
  set offsetdc = "$&offset"
  ac dec 40 1e6 20e9
  let gain = abs(v(outp) - v(outn))
  let gainlow = gain[0]
  let halfpower = gainlow / sqrt(2)
  meas ac bandwidth_hz when gain = $&halfpower fall=1
  if gainlow < $gainmin
    set gainmin = "$&gainlow"
  end
  if bandwidth_hz < $bandwidthmin
    set bandwidthmin = "$&bandwidth_hz"
  end
  if $level = 0.755
    let cin = abs(imag(i(vinput))) / (2 * pi * frequency)
    meas ac cin_800mhz find cin at=800e6
    let offsetmv = 1000 * $offsetdc / gainlow
    set offsetv = "$&offsetmv"
    set cinv = "$&cin_800mhz"
  end
end

let preamp_gain = $gainmin
let preamp_bw_ghz = $bandwidthmin / 1e9
let preamp_cin_ff = $cinv * 1e15
let preamp_offset_mv = $offsetv
echo "preamp_gain = $&preamp_gain"
echo "preamp_bw_ghz = $&preamp_bw_ghz"
echo "preamp_cin_ff = $&preamp_cin_ff"
echo "preamp_offset_mv = $&preamp_offset_mv"
.endc

.end
