Habcom hold: q through reset while VIN slews 0.5 V across the tap, 200 Ohm source
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc

* input levels
* 0.5 V either side of the tap, clamped into 0.9 V to 1.8 V, so the lowest tap
* sees only 37.5 mV below it and the highest 337.5 mV above it
.param vhi = {min(vtap + 0.5, 1.8)}
.param vlo = {max(vtap - 0.5, 0.9)}

* input through 200 Ohm
* Sides at the sampling edges: two cycles high, two low, repeated. VIN crosses to the other
* side 0.65 ns after the clock source falls, which covers the equalising pulse and the
* reconnection, and is back 1.05 ns before the source rises. A later return leaves the
* preamplifier too little time to recover from the 0.5 V excursion at the lowest tap.
Vsrc src 0 PWL(0 {vhi}
+ 4.2n {vhi} 4.4n {vlo} 4.8n {vlo} 5n {vhi}
+ 9.2n {vhi} 9.4n {vlo} 9.8n {vlo} 10n {vlo}
+ 14.2n {vlo} 14.4n {vhi} 14.8n {vhi} 15n {vlo}
+ 19.2n {vlo} 19.4n {vhi} 19.8n {vhi} 20n {vhi}
+ 24.2n {vhi} 24.4n {vlo} 24.8n {vlo} 25n {vhi}
+ 29.2n {vhi} 29.4n {vlo} 29.8n {vlo} 30n {vlo}
+ 34.2n {vlo} 34.4n {vhi} 34.8n {vhi} 35n {vlo}
+ 39.2n {vlo} 39.4n {vhi} 39.8n {vhi} 40n {vhi}
+ 44.2n {vhi} 44.4n {vlo} 44.8n {vlo} 45n {vhi}
+ 49.2n {vhi} 49.4n {vlo} 49.8n {vlo} 50n {vlo})
Rsrc src vin 200

* tap through the ladder's impedance at an end tap
* 400 Ohm to the near reference in parallel with 6 kOhm to the far one. The far end of the
* slice's own ladder unit stays open.
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 375
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 5p 53n
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(clk) v(q)
.endc
.end
