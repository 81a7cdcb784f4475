tayra rx_preamp input-referred noise over its bandwidth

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

* pad behind the terminated line, 34 ohm at each end in parallel
vpad source 0 dc {0.755*vdd} ac 1
rsource source pad 17

xpreamp pad vref ibias vdd vss preamp_p preamp_n rx_preamp
cwire_p preamp_p vss 5f
cwire_n preamp_n vss 5f

* next stages as in rx_frontend
xlevel preamp_p preamp_n ibias vdd vss level_p level_n rx_level
xdelay_p level_p vdd vss delayed_p rx_clkbuf
xdelay_n level_n vdd vss delayed_n rx_clkbuf
xbuffer_p delayed_p vdd vss data_p rx_clkbuf
xbuffer_n delayed_n vdd vss data_n rx_clkbuf

* two slicers, seven dummy clock loads and the wire on each data net, estimated
cdata_p data_p vss 400f
cdata_n data_n vss 400f

.control
let low_hz = 1e6
let high_hz = 20e9

* pad at the reference level
op
let level = v(vref)
alter vpad dc = $&level

* mid-band gain and bandwidth
ac dec 40 1e6 20e9
let gain = abs(v(preamp_p) - v(preamp_n))
let gain_low = gain[0]
let half_power = gain_low / sqrt(2)
meas ac bandwidth_hz when gain = $&half_power fall=1
set gain_value = "$&gain_low"
set bandwidth_value = "$&bandwidth_hz"

* Output noise over the whole band, referred by the mid-band gain. Dividing the integrated
* density by the gain at each frequency would weight the band above the preamplifier's corner,
* where the slicer never sees it.
noise v(preamp_p, preamp_n) vpad dec 40 1e6 20e9
setplot noise2
let preamp_noise_mv = 1000 * onoise_total / $gain_value
let preamp_gain = $gain_value
let preamp_bw_ghz = $bandwidth_value / 1e9
let noise_band_low_hz = const.low_hz
let noise_band_high_hz = const.high_hz
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "preamp_gain = $&preamp_gain"
echo "preamp_bw_ghz = $&preamp_bw_ghz"
echo "noise_band_low_hz = $&noise_band_low_hz"
echo "noise_band_high_hz = $&noise_band_high_hz"
echo "preamp_noise_mv = $&preamp_noise_mv" > figures.txt
echo "noise_band_low_hz = $&noise_band_low_hz" >> figures.txt
echo "noise_band_high_hz = $&noise_band_high_hz" >> figures.txt
.endc

.end
