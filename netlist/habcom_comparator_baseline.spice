* habcom_comparator_baseline: conventional Class-AB latched comparator, the ablation reference
* Fig. 1 (a) of Zhang et al., with habcom_comparator's sizes wherever the same device exists. The ports
* match habcom_comparator's so that either drops into the slice; conn, connb, equalise and equaliseb are unused.
.subckt habcom_comparator_baseline inp inn clk clkb conn connb equalise equaliseb vbn outp outn vdd vss

* tail and input pair
* the input pair's drains are the latch nodes, so the rail-to-rail swing reaches the inputs through Cgd
XM8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Class-AB latch, reset by M7 while clk is low
XM7 outp clkb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM6 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM3 outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends habcom_comparator_baseline
