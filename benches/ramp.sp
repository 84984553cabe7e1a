Habcom ramp: the whole converter on transistors over 256 clock cycles
.include ../netlist/habcom_adc.spice
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include ../build/encoder/habcom_encoder.spice
.include clock_drive.inc
.include converter_fixture.inc

* input ramp through 200 Ohm
* 2.5 mV a cycle, crossing 0.87875 V at the first counted sampling edge near 21.5 ns, so that
* every sample lies half a step off the taps
.param ramp_start = 0.87875
.param ramp_slope = {2.5m / 5n}
.param ramp_t0 = 21.5n
Vsrc src 0 PWL(0 {ramp_start - ramp_slope * ramp_t0} 1310n {ramp_start + ramp_slope * (1310n - ramp_t0)})
Rsrc src vin 200

.control
set num_threads=1
save v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(vdda) v(vddd) i(vdda) i(vddd) i(vrefp)
tran 100p 1306n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(vdda) v(vddd) i(vdda) i(vddd) i(vrefp)
.endc
.end
