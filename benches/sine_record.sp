Habcom sine_record: the whole converter with a coherent full-scale sine near 89 MHz, 128 samples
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

* full-scale sine through 200 Ohm
* 57 periods in 128 clock cycles, 89.0625 MHz: coherent with the clock, and 57 is odd so every
* sample falls on its own phase
.param fin = {200meg * 57 / 128}
Vsrc src 0 SIN({(vrefp + vrefn) / 2} {(vrefp - vrefn) / 2} {fin} 0 0 0)
Rsrc src vin 200

* 45 ns to settle, then 128 samples (640 ns) and the output register's cycle after them
.control
set num_threads=1
save v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(xadc.vin_4) v(xadc.vin_8) v(xadc.vin_12) v(xadc.tap4) v(xadc.tap8) v(xadc.tap12) v(xadc.xslice4.xcomp_a1) v(xadc.xslice4.xcomp_a2) v(xadc.xslice8.xcomp_a1) v(xadc.xslice8.xcomp_a2) v(xadc.xslice12.xcomp_a1) v(xadc.xslice12.xcomp_a2)
tran 50p 696n
set wr_singlescale
set wr_vecnames
wrdata sine_record.dat v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(xadc.vin_4) v(xadc.vin_8) v(xadc.vin_12) v(xadc.tap4) v(xadc.tap8) v(xadc.tap12) v(xadc.xslice4.xcomp_a1) v(xadc.xslice4.xcomp_a2) v(xadc.xslice8.xcomp_a1) v(xadc.xslice8.xcomp_a2) v(xadc.xslice12.xcomp_a1) v(xadc.xslice12.xcomp_a2)
.endc
.end
