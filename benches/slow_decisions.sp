Habcom slow_decisions: the whole converter with VIN dwelling just above taps 4 and 8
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

* input dwells through 200 Ohm
* Six dwells of 18 cycles (2 to settle, 16 counted) at 0.05, 0.3 and 1 mV above tap 4, then
* tap 8. The first counted edges of the dwells are near 31.5, 121.5, ... 481.5 ns, and each
* change comes 2.5 ns before a dwell's first edge, halfway between two sampling edges. Two cycles
* settle VIN through 200 Ohm and the preamplifier after the 150 mV step from tap 4 to tap 8 (the
* overrange row recovers from a larger step within 3.55 ns).
.param lsb = {(vrefp - vrefn) / 16}
.param tap4 = {vrefn + 4 * lsb}
.param tap8 = {vrefn + 8 * lsb}
Vsrc src 0 PWL(0 {tap4 + 0.05m}
+ 109n {tap4 + 0.05m} 109.1n {tap4 + 0.3m}
+ 199n {tap4 + 0.3m} 199.1n {tap4 + 1m}
+ 289n {tap4 + 1m} 289.1n {tap8 + 0.05m}
+ 379n {tap8 + 0.05m} 379.1n {tap8 + 0.3m}
+ 469n {tap8 + 0.3m} 469.1n {tap8 + 1m})
Rsrc src vin 200

.control
set num_threads=1
save v(src) v(vrefp) v(vrefn) v(xadc.clk) v(d0) v(d1) v(d2) v(d3)
tran 100p 566n
set wr_singlescale
set wr_vecnames
wrdata slow_decisions.dat v(src) v(vrefp) v(vrefn) v(xadc.clk) v(d0) v(d1) v(d2) v(d3)
.endc
.end
