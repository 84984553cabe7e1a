Habcom offset: trip point of one slice under mismatch, by a slow staircase across its tap
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc

* input ramp through 200 Ohm, the tap through 800 Ohm
* 1 mV a cycle from 16 mV below the tap, so the samples at the edges near 11.5 + 5k ns
* read -16 mV to +16 mV over 33 cycles
.param sweep_start = -16m
.param sweep_slope = {1m / 5n}
.param sweep_t0 = 11.5n
Vsrc src 0 PWL(0 {vtap + sweep_start - sweep_slope * sweep_t0} 190n {vtap + sweep_start + sweep_slope * (190n - sweep_t0)})
Rsrc src vin 200
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 800
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 20p 180n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(src) v(tapsrc) v(clk) v(q)
.endc
.end
