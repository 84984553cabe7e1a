Habcom sine_taps: ladder tap movement with a full-scale 88.9 MHz sine on the whole converter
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

* full-scale sine through 200 Ohm
* 4 periods in 9 clock cycles, so that the 45 ns window is coherent with both the sine and
* the clock and its kickback falls outside the sine's bin
.param fin = {200meg * 4 / 9}
Vsrc src 0 SIN({(vrefp + vrefn) / 2} {(vrefp - vrefn) / 2} {fin} 0 0 0)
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

* 45 ns to settle, then the 45 ns window
.control
set num_threads=1
save v(src) v(vin) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
tran 20p 91n
set wr_singlescale
set wr_vecnames
wrdata sine_taps.dat v(src) v(vin) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
.endc
.end
