rx_duty input load on the strobe clocks at 800 MHz

vsupply_duty vdd_duty 0 {vdd}
vclk_e clk_e 0 dc {vdd/2} ac 1
vclk_o clk_o 0 {vdd/2}
vduty_clk duty_clk 0 0
xduty clk_e clk_o duty_clk vdd_duty 0 duty_hi rx_duty
cduty_hi duty_hi 0 5f

.control
ac lin 1 800meg 800meg
let admittance = -i(vclk_e)
let input_ff = 1e15 * imag(admittance) / (2 * pi * 800e6)
let input_kohm = 1e-3 / real(admittance)
echo "input_ff = $&input_ff"
echo "input_kohm = $&input_kohm"
.endc

.end
