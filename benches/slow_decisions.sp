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

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Iibias vdda ibias 10u
Vbench vbench 0 {vddd}

* input dwells through 200 Ohm
* Six dwells of 20 cycles (4 to settle, 16 counted) at 0.05, 0.3 and 1 mV above tap 4, then
* tap 8. The first counted edges of the dwells are near 41.5, 141.5, ... 541.5 ns, and each
* change comes 2.5 ns before a dwell's first edge, halfway between two sampling edges.
.param lsb = {(vrefp - vrefn) / 16}
.param tap4 = {vrefn + 4 * lsb}
.param tap8 = {vrefn + 8 * lsb}
Vsrc src 0 PWL(0 {tap4 + 0.05m}
+ 119n {tap4 + 0.05m} 119.1n {tap4 + 0.3m}
+ 219n {tap4 + 0.3m} 219.1n {tap4 + 1m}
+ 319n {tap4 + 1m} 319.1n {tap8 + 0.05m}
+ 419n {tap8 + 0.05m} 419.1n {tap8 + 0.3m}
+ 519n {tap8 + 0.3m} 519.1n {tap8 + 1m})
Rsrc src vin 200

* reset released after the first cycle
Vrst rst_src 0 PWL(0 0 7n 0 7.1n {vddd})
Xrst1 rst_src 0 0 vbench vbench rst_b sky130_fd_sc_hd__inv_2
Xrst2 rst_b 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_2

Xadc vin vrefp vrefn ibias clk_pin rst_n d0 d1 d2 d3 vdda vddd 0 habcom_adc

* outputs: one gate input and 10 fF each
Xl0 d0 0 0 vbench vbench d0_load sky130_fd_sc_hd__inv_1
Xl1 d1 0 0 vbench vbench d1_load sky130_fd_sc_hd__inv_1
Xl2 d2 0 0 vbench vbench d2_load sky130_fd_sc_hd__inv_1
Xl3 d3 0 0 vbench vbench d3_load sky130_fd_sc_hd__inv_1
Cw_d0 d0 0 10f
Cw_d1 d1 0 10f
Cw_d2 d2 0 10f
Cw_d3 d3 0 10f

.control
set num_threads=1
save v(src) v(vrefp) v(vrefn) v(xadc.clk) v(d0) v(d1) v(d2) v(d3)
tran 100p 626n
set wr_singlescale
set wr_vecnames
wrdata slow_decisions.dat v(src) v(vrefp) v(vrefn) v(xadc.clk) v(d0) v(d1) v(d2) v(d3)
.endc
.end
