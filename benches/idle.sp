Habcom idle: the kickback bench with the clock stopped, for the offset that the tap feed itself leaves
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
* CLK held low through the same drivers
Vclksrc clk_src 0 0
Xclkdrv1 clk_src 0 0 vddd vddd clk_src_b sky130_fd_sc_hd__inv_2
Xclkdrv2 clk_src_b 0 0 vddd vddd clk_pin sky130_fd_sc_hd__inv_4
.include slice_fixture.inc
.param vstep = {vtap < 1.2 ? 0.3 : -0.3}

* input and tap through their own 8 kOhm, the far end of the ladder unit open
* The tap's 4.4 pF behind 8 kOhm takes about 35 ns to settle from what the step couples into it,
* so the post reads the last 40 ns, 195 ns after the step.
Vsrc src 0 PWL(0 {vtap} 10n {vtap} 10.1n {vtap + vstep})
Rsrc src vin 8k
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 8k
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 100p 245n
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(vin) v(src) v(tap) v(tapsrc)
.endc
.end
