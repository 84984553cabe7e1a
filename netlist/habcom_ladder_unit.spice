* habcom_ladder_unit: one LSB of the reference ladder
.subckt habcom_ladder_unit r0 r1 vss

* 400 Ohm (kit model at tt: 399.5 Ohm at l = 2.25 um, 405 Ohm at 2.3 um); 94 uA down the ladder. At
* 800 Ohm a unit the top tap still sat 1 mV off 3.5 ns after VIN came back from 1.8 V, and the
* comparator kept its old decision (overrange bench at ss_m40 and ff_125).
XR0 r0 r1 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends habcom_ladder_unit
