Habcom offset study: trip points of one slice under mismatch, by a staircase up across its tap and back down
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc

* input ramp through 200 Ohm, the tap through the middle of the ladder's 1.6 kOhm
* 1 mV a cycle from 16 mV below the tap up to 19.7 mV above it at 190 ns, then back down at the same rate,
* so the rising samples read -16 mV to +16 mV and the falling ones +18.7 mV to -16.3 mV
.param sweep_start = -16m
.param sweep_slope = {1m / 5n}
.param sweep_t0 = 11.5n
Vsrc src 0 PWL(0 {vtap + sweep_start - sweep_slope * sweep_t0} 190n {vtap + sweep_start + sweep_slope * (190n - sweep_t0)} 380n {vtap + sweep_start + sweep_slope * (190n - sweep_t0) - sweep_slope * 190n})
Rsrc src vin 200
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 1.6k
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 20p 375n
set wr_singlescale
set wr_vecnames
wrdata offset_updown.dat v(src) v(tapsrc) v(clk) v(q)
.endc
.end
