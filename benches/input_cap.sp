Habcom input capacitance: VIN and tap of one slice in the tracking state, 10 MHz
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias vdda ibias 10u
Xbias ibias vbn 0 habcom_bias

* tracking state
* Static sources stand in for the clock block here. The test is small-signal about an
* operating point, where the block's outputs sit at the rails and are AC ground.
Vclk clk 0 0
Vclkb clkb 0 {vddd}
Vconn conn 0 {vddd}
Vconnb connb 0 0
Vequalise equalise 0 0
Vequaliseb equaliseb 0 {vddd}

* one slice driven at VIN, one at its tap; the far end of each ladder unit stays open
Vin_input vin_input 0 dc {vtap} ac 1
Vtap_input tap_input 0 {vtap}
Xinput vin_input open_input tap_input clk clkb conn connb equalise equaliseb vbn q_input vdda 0 habcom_slice
Vin_tap vin_tap 0 {vtap}
Vtap_tap tap_tap 0 dc {vtap} ac 1
Xtap vin_tap open_tap tap_tap clk clkb conn connb equalise equaliseb vbn q_tap vdda 0 habcom_slice

.control
set num_threads=1
ac lin 1 10meg 10meg

* C = Im(Y) / omega, with the source current taken out of the slice
let omega = 2 * pi * real(frequency)
let input_ff = -imag(i(vin_input)) / omega * 1e15
let tap_ff = -imag(i(vtap_tap)) / omega * 1e15
echo "input_ff = $&input_ff"
echo "tap_ff = $&tap_ff"
.endc
.end
