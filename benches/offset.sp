Habcom offset: trip point of one slice under mismatch, by a coarse and then a fine staircase
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
.include slice_fixture.inc

* input ramp through 200 Ohm, the tap through the middle of the ladder's 1.6 kOhm
* The sample at the edge near 11.5 + 5k ns reads sweep_start + k sweep_step. A first pass of 4 mV
* steps from -16 to +16 mV brackets the trip point. A second pass of 1 mV steps then runs from
* 1 mV below the bracket to 1 mV above it, and only its record is measured.
.param sweep_start = -16m
.param sweep_step = 4m
.param sweep_slope = {sweep_step / 5n}
.param sweep_t0 = 11.5n
Vsrc src 0 PWL(0 {vtap + sweep_start - sweep_slope * sweep_t0} 190n {vtap + sweep_start + sweep_slope * (190n - sweep_t0)})
Rsrc src vin 200
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 1.6k
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1

* bracket: the first of nine decisions that is high, whose read time 4.5 ns after its edge is the
* first after q rises through mid-supply. The pass stops there, since the decisions after it are
* not read; q is low until then, and the SR latch holds it high until the next edge.
stop when time > 14n when v(q) > 0.9
tran 100p 57n
let last = length(time) - 1
let first_high = -1
if v(q)[last] > 0.9
  let first_high = ceil((time[last] - 16n) / 5n)
  if first_high < 0
    let first_high = 0
  end
end
delete all

* A trip point outside -16 to +16 mV leaves no record, so the run fails.
if first_high > 0
  let fine_start = -16m + 4m * (first_high - 1) - 1m
  alterparam sweep_start = $&fine_start
  alterparam sweep_step = 1m
  reset
  tran 50p 48n
  set wr_singlescale
  set wr_vecnames
  wrdata offset.dat v(src) v(tapsrc) v(clk) v(q)
else
  echo "offset: the trip point lies outside -16 to +16 mV (first high decision $&first_high)"
end
.endc
.end
