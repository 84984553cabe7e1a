* habcom_ladder_unit: one LSB of the reference ladder
.subckt habcom_ladder_unit r0 r1 vss

* 800 Ohm (kit model at tt: 799 Ohm at l = 5.76 um, 804 Ohm at 5.8 um); 47 uA down the ladder. Each
* tap's own 4.4 pF, not the ladder, holds it at 90 MHz. 2.85 um is a standard res_high_po width.
XR0 r0 r1 vss sky130_fd_pr__res_high_po w=2.85 l=5.77
.ends habcom_ladder_unit
