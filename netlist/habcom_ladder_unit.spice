* habcom_ladder_unit: one LSB of the reference ladder
.subckt habcom_ladder_unit r0 r1 vss

* 5.73 um is a standard res_high_po width; l = 2.24 um gives 141 Ohm of body and 59 Ohm of heads, 200 Ohm in all
XR0 r0 r1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
.ends habcom_ladder_unit
