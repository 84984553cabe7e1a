Habcom delay: one slice at 5 mV overdrive, alternating in sign every cycle
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc

* input through the converter's 200 Ohm, the tap through the middle of the ladder's 1.6 kOhm
* The input changes 0.5 ns after each sampling edge, so every decision follows the opposite one.
Vsrc src 0 PULSE({vtap - 5m} {vtap + 5m} 2n 100p 100p 4.9n 10n)
Rsrc src vin 200
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 1.6k
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 10p 52n
set wr_singlescale
set wr_vecnames
wrdata delay.dat v(vin) v(tap) v(clk) v(clk_pin) v(q) v(vdda)
.endc
.end
