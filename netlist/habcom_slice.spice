* habcom_slice: one comparator slice with its ladder unit, the drawn leaf
.subckt habcom_slice vin tapl taph clk clkb conn connb equalise equaliseb vbn q vdd vss

* ladder unit from the tap below to this slice's tap
Xunit tapl taph vss habcom_ladder_unit

* tap decoupling
* About 4.4 pF, so that each tap holds still against the 40 fF or so that couples VIN into it through
* the input pair: a full-scale 90 MHz sine then moves the middle taps under 0.1 LSB. lvt so that the
* lowest tap at ss_m40 still inverts the channel.
XMCT1 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=5.4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMCT2 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=5.4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMCT3 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=5.4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMCT4 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=5.4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMCT5 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=5.4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMCT6 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=5.4 ad=5.22 as=5.22 pd=36.58 ps=36.58

Xcomp vin taph clk clkb conn connb equalise equaliseb vbn outp outn vdd vss habcom_comparator
Xlatch outp outn clk clkb q vdd vss habcom_srlatch
.ends habcom_slice
