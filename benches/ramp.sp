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

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Iibias vdda ibias 10u
* bench logic (clock and reset drivers, output loads) has its own supply, left out of the power figure
Vbench vbench 0 {vddd}

* input ramp through 200 Ohm
* 2.5 mV a cycle, crossing 0.87875 V at the first counted sampling edge near 21.5 ns, so that
* every sample lies half a step off the taps
.param ramp_start = 0.87875
.param ramp_slope = {2.5m / 5n}
.param ramp_t0 = 21.5n
Vsrc src 0 PWL(0 {ramp_start - ramp_slope * ramp_t0} 1310n {ramp_start + ramp_slope * (1310n - ramp_t0)})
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
save v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(vdda) v(vddd) i(vdda) i(vddd) i(vrefp)
tran 100p 1306n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(src) v(vin) v(xadc.clk) v(d0) v(d1) v(d2) v(d3) v(vdda) v(vddd) i(vdda) i(vddd) i(vrefp)
.endc
.end
