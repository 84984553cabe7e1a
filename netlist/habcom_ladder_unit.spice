* habcom_ladder_unit: one LSB of the reference ladder
.subckt habcom_ladder_unit r0 r1 vss

* 800 Ohm (kit model at tt: 798 Ohm at l = 2.26 um, 801 Ohm at 2.27 um); 47 uA down the ladder. Each
* tap's own 4.4 pF, not the ladder, holds it at 90 MHz. 1.41 um is a standard res_high_po width, and
* the narrower unit fits the slice's pitch beside the tap capacitors.
XR0 r0 r1 vss sky130_fd_pr__res_high_po w=1.41 l=2.27
.ends habcom_ladder_unit
