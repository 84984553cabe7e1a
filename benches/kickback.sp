Habcom kickback: one slice, 8 kOhm sources, 300 mV step towards mid-range
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc
.param vstep = {vtap < 1.2 ? 0.3 : -0.3}

* input and tap through their own 8 kOhm; the far end of the ladder unit stays open
* The tap's 4.4 pF behind 8 kOhm takes about 35 ns to settle from what the step couples into it,
* so the post reads the last 40 ns, 195 ns after the step.
Vsrc src 0 PWL(0 {vtap} 10n {vtap} 10.1n {vtap + vstep})
Rsrc src vin 8k
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 8k

* step guard
* ngspice caps the time step once for the whole run. A 20 GHz sine into a capacitor of its own,
* started 5 ns ahead of the measuring window, keeps every step in the window at 10 ps or less by
* truncation-error control, while the settling before it runs at the 50 ps cap.
Vguard guard 0 SIN(0 1 20G 200n)
Cguard guard 0 1p
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
tran 50p 245n
let acm = (v(xdut.xcomp.a1) + v(xdut.xcomp.a2)) / 2
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(vin) v(src) v(tap) v(tapsrc) acm v(clk) v(conn) v(equalise) v(clkb) v(connb) v(xdut.xcomp.a1) v(xdut.xcomp.a2) v(xdut.outp) v(xdut.outn) v(q)
.endc
.end
