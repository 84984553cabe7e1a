* CLK pin drive, shared by the benches
* A pulse through two kit inverters gives the clock the edges of real logic.
Vclksrc clk_src 0 PULSE(0 {vddd} 1n 100p 100p 2.4n 5n)
Xclkdrv1 clk_src 0 0 vddd vddd clk_src_b sky130_fd_sc_hd__inv_2
Xclkdrv2 clk_src_b 0 0 vddd vddd clk_pin sky130_fd_sc_hd__inv_4
