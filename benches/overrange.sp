Habcom overrange: VIN driven beyond the span and back to 5 mV beside the tap, both directions
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc

* levels
* 0.5 V and 1.8 V as a saturated echo gives, and the final levels 5 mV either side of the tap
.param vunder = 0.5
.param vover = 1.8
.param vabove = {vtap + 5m}
.param vbelow = {vtap - 5m}

* input through 200 Ohm
* The slice samples 0.55 ns (tt) to 0.71 ns (ss_m40) after each rise of the clock source at
* 1 ns + 5 ns k, and every edge of VIN takes 1 ns. Each event starts 1 ns after a source edge,
* drives VIN to 0.5 V or 1.8 V for one sample (three in the first pair) and then returns it
* to 5 mV on the far side of the tap, so the next decision must change. The first two pairs
* return as the delay bench's input changes, starting 1 ns after the last overrange source
* edge, and VIN is then settled 3.55 ns to 3.72 ns before the next sample. These are the
* counted events (checked at source edges 31, 51, 61 and 71 ns). The last three pairs return
* 0.6, 1.0 and 1.4 ns later to find how short a settling time still gives the right decision.
Vsrc src 0 PWL(0 {vabove}
+ 12n {vabove} 13n {vunder} 27n {vunder} 28n {vabove}
+ 32n {vabove} 33n {vover} 47n {vover} 48n {vbelow}
+ 52n {vbelow} 53n {vunder} 57n {vunder} 58n {vabove}
+ 62n {vabove} 63n {vover} 67n {vover} 68n {vbelow}
+ 72n {vbelow} 73n {vunder} 77.6n {vunder} 78.6n {vabove}
+ 82n {vabove} 83n {vover} 87.6n {vover} 88.6n {vbelow}
+ 92n {vbelow} 93n {vunder} 98n {vunder} 99n {vabove}
+ 102n {vabove} 103n {vover} 108n {vover} 109n {vbelow}
+ 112n {vbelow} 113n {vunder} 118.4n {vunder} 119.4n {vabove}
+ 122n {vabove} 123n {vover} 128.4n {vover} 129.4n {vbelow})
Rsrc src vin 200

* tap through the ladder's impedance at an end tap
* 400 Ohm to the near reference in parallel with 6 kOhm to the far one
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 375
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 10p 137.5n
set wr_singlescale
set wr_vecnames
wrdata overrange.dat v(src) v(tapsrc) v(clk) v(q)
.endc
.end
