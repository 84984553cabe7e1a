Habcom sine_taps: ladder tap movement and codes with a full-scale 88.9 MHz sine on the whole converter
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
* 4 periods in 9 clock cycles, so that the 45 ns window is coherent with both the sine and
* the clock and its kickback falls outside the sine's bin
.param fin = {200meg * 4 / 9}
Vsrc src 0 SIN({(vrefp + vrefn) / 2} {(vrefp - vrefn) / 2} {fin} 0 0 0)
Rsrc src vin 200

* 45 ns to settle, then the 45 ns window
.control
set num_threads=1
save v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
tran 50p 91n
set wr_singlescale
set wr_vecnames
wrdata sine_taps.dat v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
.endc
.end
