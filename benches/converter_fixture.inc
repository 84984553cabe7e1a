* converter fixture, shared by the converter benches: supplies, bias current, reset and output loads
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Iibias vdda ibias 10u
* bench logic (clock and reset drivers, output loads) has its own supply, left out of the power figure
Vbench vbench 0 {vddd}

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
