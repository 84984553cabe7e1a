* habcom_slice: one comparator slice with its ladder unit, the drawn leaf
.subckt habcom_slice vin tapl taph clk clkb conn connb equalise equaliseb vbn q vdd vss

* ladder unit from the tap below to this slice's tap
Xunit tapl taph vss habcom_ladder_unit

* tap decoupling
* about 320 fF, so that the comparator's kickback into its tap divides down; the tap is a DC node
XMCT vss taph vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

Xcomp vin taph clk clkb conn connb equalise equaliseb vbn outp outn vdd vss habcom_comparator
Xlatch outp outn clk clkb q vdd vss habcom_srlatch
.ends habcom_slice
