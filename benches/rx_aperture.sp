rx_slicer sampling instant against its clock, rail-to-rail data

.param shift=0
vsupply vdd 0 {vdd}
vground vss 0 0

* clock through 50 ohm, a bench inverter and the strobe buffer, with the eight-slice load
vclock source_clock 0 pulse({vdd} 0 0.5n 50p 50p 575p 1.25n)
rclock source_clock drive_clock 50
xclockn inverted_clock drive_clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockp inverted_clock drive_clock vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_clock inverted_clock vdd vss clk rx_clkbuf
cwire clk vss 150f
xload1 clk vdd vss rx_clkload
xload2 clk vdd vss rx_clkload
xload3 clk vdd vss rx_clkload
xload4 clk vdd vss rx_clkload
xload5 clk vdd vss rx_clkload
xload6 clk vdd vss rx_clkload
xload7 clk vdd vss rx_clkload

* data falls at the third clock edge plus the shift, through the same path
vdata_p source_p 0 pwl(0 0 {3.0n+shift} 0 {3.05n+shift} {vdd})
vdata_n source_n 0 pwl(0 {vdd} {3.0n+shift} {vdd} {3.05n+shift} 0)
rdata_p source_p drive_p 50
rdata_n source_n drive_n 50
xdatapn inverted_p drive_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatapp inverted_p drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdatann inverted_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatanp inverted_n drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_p inverted_p vdd vss data_p rx_clkbuf
xbuffer_n inverted_n vdd vss data_n rx_clkbuf
cwire_p data_p vss 150f
cwire_n data_n vss 150f

xslicer data_p data_n clk vdd vss slice_p slice_n rx_slicer
xlatch slice_n slice_p vdd vss q q_b rx_srlatch
cq q vss 10f

.control
save v(vdd) v(clk) v(data_p) v(data_n) v(q)
set last_low = -1
set first_high = -1
foreach offset -40p -30p -20p -10p 0p 10p 20p 30p 40p 50p 60p 70p 80p 90p 100p 110p 120p
  alterparam shift = $offset
  reset
  tran 2p 3.8n
  let half = vecmax(v(vdd)) / 2
  let datadiff = v(data_p) - v(data_n)
  meas tran clock_edge when v(clk) = $&half rise=3
  meas tran data_edge when datadiff = 0 fall=1
  let lead = (data_edge - clock_edge) * 1e12
  let final = v(q)[length(v(q)) - 1]
  if final > half
    if $first_high < 0
      set first_high = "$&lead"
    end
  else
    set last_low = "$&lead"
  end
end

* the decision still sees a high input when the data fall after the sampling instant
let slicer_aperture_ps = ($last_low + $first_high) / 2
echo "slicer_aperture_ps = $&slicer_aperture_ps"
.endc

.end
