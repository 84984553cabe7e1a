* habcom_bias: tail bias for the fifteen comparators
.subckt habcom_bias ibias vbn vss

* diode
* a comparator tail's length and 4/18.4 of its width, so that 10 uA sets 46 uA in every tail
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn filter
* about 5.5 kOhm and 0.8 pF, so that the tails' clock kicks on vbn are held by the capacitor, not by the diode
XRF ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=5
XCF vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends habcom_bias
