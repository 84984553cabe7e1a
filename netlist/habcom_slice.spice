* habcom_slice: one comparator slice with its ladder unit, the drawn leaf
.subckt habcom_slice vin tapl taph clk clkb conn connb equalise equaliseb vbn q vdd vss

* ladder unit from the tap below to this slice's tap
Xunit tapl taph vss habcom_ladder_unit

* tap decoupling
* About 4.4 pF, so that each tap holds still against the 40 fF or so that couples VIN into it through
* the input pair: a full-scale 90 MHz sine then moves the middle taps under 0.1 LSB. lvt so that the
* lowest tap at ss_m40 still inverts the channel. 21.6/4.5 keeps the area of 18/5.4 in a row that fits
* the slice's pitch beside the ladder unit.
XMCT1 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=4.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMCT2 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=4.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMCT3 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=4.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMCT4 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=4.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMCT5 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=4.5 ad=6.264 as=6.264 pd=43.78 ps=43.78
XMCT6 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=4.5 ad=6.264 as=6.264 pd=43.78 ps=43.78

Xcomp vin taph clk clkb conn connb equalise equaliseb vbn outp outn vdd vss habcom_comparator
Xlatch outp outn clk clkb q vdd vss habcom_srlatch
.ends habcom_slice
