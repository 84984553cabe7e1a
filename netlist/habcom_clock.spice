* habcom_clock: comparator phases from the CLK pin, built from kit standard cells
.subckt habcom_clock clk_in clk clkb conn connb equalise equaliseb vddd vss

* input buffer
Xin1 clk_in vss vss vddd vddd early_b sky130_fd_sc_hd__inv_2
Xin2 early_b vss vss vddd vddd early sky130_fd_sc_hd__inv_4

* latch clocks
* clk leaves ten inversions after CLK and clkb nine, while conn is decoded from the first. On the rising
* edge conn therefore falls before the latch's header and footer turn on, and the sample is held.
Xc1 early vss vss vddd vddd clk1 sky130_fd_sc_hd__inv_4
Xc2 clk1 vss vss vddd vddd clk2a sky130_fd_sc_hd__inv_4
Xc2b clk2a vss vss vddd vddd clk2b sky130_fd_sc_hd__inv_4
Xc2c clk2b vss vss vddd vddd clk2 sky130_fd_sc_hd__inv_4
Xc3 clk2 vss vss vddd vddd late_b sky130_fd_sc_hd__inv_4
Xc4 late_b vss vss vddd vddd late sky130_fd_sc_hd__inv_4
Xc5 late vss vss vddd vddd clk_drive sky130_fd_sc_hd__inv_8
Xclk clk_drive vss vss vddd vddd clk sky130_fd_sc_hd__clkinv_16
Xb1 clk2 vss vss vddd vddd clkb_late sky130_fd_sc_hd__inv_4
Xb2 clkb_late vss vss vddd vddd clkb_drive sky130_fd_sc_hd__inv_8
Xclkb clkb_drive vss vss vddd vddd clkb sky130_fd_sc_hd__clkinv_16

* connect delay
* about 0.6 ns at tt, so that conn rises 0.3 to 0.4 ns after clk falls
Xd1 early vss vss vddd vddd delay1 sky130_fd_sc_hd__clkdlybuf4s25_1
Xd2 delay1 vss vss vddd vddd delay2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xd2b delay2 vss vss vddd vddd delayed sky130_fd_sc_hd__clkdlybuf4s25_1
Xd3 delayed vss vss vddd vddd delayed_b sky130_fd_sc_hd__inv_1

* conn: clk low and the delayed clock low
Xcn early_b delayed_b vss vss vddd vddd conn_n sky130_fd_sc_hd__nand2_4
Xcn1 conn_n vss vss vddd vddd conn sky130_fd_sc_hd__clkinv_16
Xcn2 conn_n vss vss vddd vddd connb_drive sky130_fd_sc_hd__inv_4
Xcn3 connb_drive vss vss vddd vddd connb sky130_fd_sc_hd__clkinv_16

* equalise: clk low at the latch and the delayed clock still high
* clk_drive is clk's inverse one stage ahead of the driver, so equalise rises just after clk falls
Xeq clk_drive delayed vss vss vddd vddd equalise_n sky130_fd_sc_hd__nand2_4
Xeq1 equalise_n vss vss vddd vddd equalise sky130_fd_sc_hd__clkinv_16
Xeq2 equalise_n vss vss vddd vddd equaliseb_drive sky130_fd_sc_hd__inv_4
Xeq3 equaliseb_drive vss vss vddd vddd equaliseb sky130_fd_sc_hd__clkinv_16
.ends habcom_clock
