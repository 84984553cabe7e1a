* habcom_clock: comparator phases from the CLK pin
* Our own gates are single devices of summed widths, which keeps the converter run small. Their PMOS is
* pfet_01v8, because at 0.7 of the hvt widths it gives the same edges for about 80 uW less at tt and
* a shorter equaliser start at the slow corners. Only the kit cells keep pfet_01v8_hvt.
* Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58.
.subckt habcom_clock clk_in clk clkb conn connb equalise equaliseb vddd vss

* input buffer
* smallest kit inverter on the pin; early drives the chain, connb's decoder and the delay line
Xin1 clk_in vss vss vddd vddd early_b sky130_fd_sc_hd__inv_1
XMin2p early early_b vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMin2n early early_b vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88

* latch clocks
* clk leaves ten inversions after CLK and clkb nine, while conn is decoded from the first. On the rising
* edge conn therefore falls before the latch's header and footer turn on, and the sample is held.
* The chain is near its smallest sizes, each stage skewed towards its edge on CLK's fall, so clk
* falls about 100 ps sooner than it rises and conn still closes about 0.65 ns after it at tt.
XMc1p clk1 early vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc1n clk1 early vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2p clk2a clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMc2n clk2a clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMc3p clk2b clk2a vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc3n clk2b clk2a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc4p clk2 clk2b vddd vddd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMc4n clk2 clk2b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* late_b and late taper up to the pre-driver
XMc5p late_b clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMc5n late_b clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMc6p late late_b vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMc6n late late_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* pre-driver, about a third of the driver's gate
XMc7p clk_drive late vddd vddd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMc7n clk_drive late vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* pull-up for the footer's turn-on, about 95 ps at tt; the pull-down is wide for the fall that
* the equaliser waits for
XMclkp clk clk_drive vddd vddd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18
XMclkn clk clk_drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clkb
XMb1p clkb_late clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMb1n clkb_late clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* balanced so that clkb crosses within 35 ps of clk at both edges
XMb2p clkb_drive clkb_late vddd vddd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMb2n clkb_drive clkb_late vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pull-down for the header's turn-on, about 70 ps at tt; the pull-up is narrower because the
* equaliser waits for clkb's rise whatever its pace
XMclkbp clkb clkb_drive vddd vddd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XMclkbn clkb clkb_drive vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* connect delay
* conn closes about 0.65 ns after clk falls at tt. d5 is an inv_4 for its input, which holds conn's
* rise back until connb's slow fall is under way, so that both halves close within about 50 ps.
Xd1 early vss vss vddd vddd delay1 sky130_fd_sc_hd__clkdlybuf4s25_1
Xd2 delay1 vss vss vddd vddd delay2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xd3 delay2 vss vss vddd vddd delayed sky130_fd_sc_hd__clkdlybuf4s25_1
Xd4 delayed vss vss vddd vddd delayed_b sky130_fd_sc_hd__inv_1
Xd5 delayed_b vss vss vddd vddd delayed_late sky130_fd_sc_hd__inv_4

* equaliser's end
* Two inverter pairs end equalise about 60 ps and equaliseb about 140 ps after conn closes at tt. The
* PMOS half must still hold the latch nodes while the switches close, because at ff_125 the nodes sit
* near 1.45 V where the NMOS half is nearly off. Ended together with conn's close, it let the input
* kick at ff_125 reach 3.3 mV.
* the first pair feeds equalise's decoder
XMdl1p delayed_last_b delayed_late vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdl1n delayed_last_b delayed_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMdl2p delayed_last delayed_last_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdl2n delayed_last delayed_last_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the last stage drives equaliseb's NAND
XMdl3p delayed_end_b delayed_last vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdl3n delayed_end_b delayed_last vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMdl4p delayed_end delayed_end_b vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdl4n delayed_end delayed_end_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* conn: clk low and the delayed clock low
* connb is decoded by its own NOR, not inverted from conn, so that both halves open together
* decoders at about a fifth of their driver's gate, with conn's pull-down narrower so that conn
* waits for connb's slow fall; the delayed input, which comes last on the falling edge, sits next to
* the output
XMcnpa conn_n early_b vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMcnpb conn_n delayed_b vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMcnna conn_n delayed_b cn_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcnnb cn_mid early_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* At ss_m40 the NMOS halves of M9/M10 carry the reconnection and the tracking time is short, so
* conn rises there in 150 ps, no slower than the 159 ps that the slice was verified with.
XMcn1p conn conn_n vddd vddd sky130_fd_pr__pfet_01v8 w=21.5 l=0.15 ad=6.235 as=6.235 pd=43.58 ps=43.58
XMcn1n conn conn_n vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 ad=2.668 as=2.668 pd=18.98 ps=18.98
XMcnbpa cnb_mid early vddd vddd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMcnbpb connb_n delayed cnb_mid vddd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMcnbna connb_n early vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMcnbnb connb_n delayed vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMcnb1p connb connb_n vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38
* connb falls through a pull-down a seventh of the pull-up's width. At ff_125 the latch nodes sit near
* 1.45 V, so the PMOS halves of M9/M10 do the reconnection, and a slow connb fall spreads the charge
* that the latch nodes exchange with a1/a2 over a few hundred picoseconds. It takes about 300 ps at
* ff_125, no less than the 276 ps that the extracted slice's input kick was measured with.
XMcnb1n connb connb_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* equalise: clkb high at the latch, until just after conn closes
* Both halves are decoded from the driven lines, equalise two stages after clkb and equaliseb two
* stages after clk, so the equaliser cannot be fully on before the header and footer are off.
* clkb, the later input on the falling edge, sits next to the output, and the wide pull-down keeps
* the start short. clkb's pull-up is small, because equalise is already low whenever clkb falls.
XMeqpa equalise_n clkb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMeqpb equalise_n delayed_last vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMeqna equalise_n clkb eq_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMeqnb eq_mid delayed_last vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide pull-up for a short start; the small pull-down keeps the fall near the 95 ps that the slice
* was verified with
XMeq1p equalise equalise_n vddd vddd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMeq1n equalise equalise_n vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* equaliseb: clk low at the latch and the delayed clock high
* The inverter from clk is skewed to rise early as clk falls.
XMeqbcp clk_inverse clk vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMeqbcn clk_inverse clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The driver is the NAND itself. Its pull-up from clk_inverse is small, because equaliseb is already
* high whenever clk rises. The stack gives a fall of about 75 ps at ff_125, no harder than the 56 ps
* that the slice was verified with, and its lower device is wider because delayed_end has settled
* long before this edge.
XMeqb1pa equaliseb clk_inverse vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMeqb1pb equaliseb delayed_end vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMeqb1na equaliseb clk_inverse eqb_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMeqb1nb eqb_mid delayed_end vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
.ends habcom_clock
