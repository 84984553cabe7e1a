* habcom_clock: comparator phases from the CLK pin
* Gates are single devices of the kit cells' summed widths (an inv_8 is one 5.2 um nfet and one 8 um
* pfet_01v8_hvt), which keeps the cells' timing at a tenth of their device count in the converter run.
* Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58.
.subckt habcom_clock clk_in clk clkb conn connb equalise equaliseb vddd vss

* input buffer
Xin1 clk_in vss vss vddd vddd early_b sky130_fd_sc_hd__inv_2
XMin2p early early_b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin2n early early_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* latch clocks
* clk leaves ten inversions after CLK and clkb nine, while conn is decoded from the first. On the rising
* edge conn therefore falls before the latch's header and footer turn on, and the sample is held.
XMc1p clk1 early vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc1n clk1 early vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMc2p clk2a clk1 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2n clk2a clk1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMc3p clk2b clk2a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3n clk2b clk2a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMc4p clk2 clk2b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4n clk2 clk2b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMc5p late_b clk2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc5n late_b clk2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMc6p late late_b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6n late late_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMc7p clk_drive late vddd vddd sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMc7n clk_drive late vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=0.15 ad=4.524 as=4.524 pd=31.78 ps=31.78
XMclkp clk clk_drive vddd vddd sky130_fd_pr__pfet_01v8_hvt w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
XMclkn clk clk_drive vss vss sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.8208 as=6.8208 pd=47.62 ps=47.62

* clkb carries nearly twice clk's gate load, so its driver is twice as wide
XMb1p clkb_late clk2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1n clkb_late clk2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMb2p clkb_drive clkb_late vddd vddd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMb2n clkb_drive clkb_late vss vss sky130_fd_pr__nfet_01v8 w=31.2 l=0.15 ad=9.048 as=9.048 pd=62.98 ps=62.98
XMclkbp clkb clkb_drive vddd vddd sky130_fd_pr__pfet_01v8_hvt w=168 l=0.15 ad=48.72 as=48.72 pd=336.58 ps=336.58
XMclkbn clkb clkb_drive vss vss sky130_fd_pr__nfet_01v8 w=47.04 l=0.15 ad=13.6416 as=13.6416 pd=94.66 ps=94.66

* connect delay
* about 0.6 ns at tt, so that conn rises about 0.5 ns after clk falls
Xd1 early vss vss vddd vddd delay1 sky130_fd_sc_hd__clkdlybuf4s25_1
Xd2 delay1 vss vss vddd vddd delay2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xd3 delay2 vss vss vddd vddd delayed sky130_fd_sc_hd__clkdlybuf4s25_1
Xd4 delayed vss vss vddd vddd delayed_b sky130_fd_sc_hd__inv_1
Xd5 delayed_b vss vss vddd vddd delayed_late sky130_fd_sc_hd__inv_2

* conn: clk low and the delayed clock low
* connb is decoded by its own NOR, not inverted from conn, so that both halves open together
XMcnpa conn_n early_b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcnpb conn_n delayed_b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcnna conn_n early_b cn_mid vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMcnnb cn_mid delayed_b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMcn1p conn conn_n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMcn1n conn conn_n vss vss sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.8208 as=6.8208 pd=47.62 ps=47.62
XMcnbpa cnb_mid early vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcnbpb connb_n delayed cnb_mid vddd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcnbna connb_n early vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMcnbnb connb_n delayed vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMcnb1p connb connb_n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
* connb falls through a pull-down a third of the others' width. At ff_125 the latch nodes sit near
* 1.45 V, so the PMOS halves of M9/M10 do the reconnection, and a slow connb fall spreads the
* charge that the latch nodes exchange with a1/a2 over a few hundred picoseconds: the extracted
* slice's input kick at ff_125 fell from 3.6 to 2.6 mV. conn keeps a fast rise, because at ss_m40
* the NMOS halves carry the reconnection and the tracking time is short.
XMcnb1n connb connb_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* equalise: clk low at the latch, until just after conn closes
* clk_drive is clk's inverse one stage ahead of the driver, so equalise rises just after clk falls
XMeqpa equalise_n clk_drive vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqpb equalise_n delayed_late vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqna equalise_n clk_drive eq_mid vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMeqnb eq_mid delayed_late vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMeq1p equalise equalise_n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMeq1n equalise equalise_n vss vss sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 ad=6.8208 as=6.8208 pd=47.62 ps=47.62
* equaliseb: equalise inverted by its own driver, as wide as equalise's, with its pull-down twice as
* wide: equaliseb's fall is the later half of the equaliser's start, which at ss, 1.71 V, 125 C came
* 208 ps after clk fell (row clock_release, at most 200 ps) and now comes 170 ps after it
XMeqb1p equaliseb equalise vddd vddd sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMeqb1n equaliseb equalise vss vss sky130_fd_pr__nfet_01v8 w=47.04 l=0.15 ad=13.64 as=13.64 pd=94.66 ps=94.66
.ends habcom_clock
