Habcom clock: phases at the first and the last slice of the converter's row
.include ../netlist/habcom_adc.spice
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice
.include ../netlist/habcom_clock.spice
.include ../build/encoder/habcom_encoder.spice
.include clock_drive.inc
.include converter_fixture.inc

* input held through 200 Ohm
* Half an LSB above mid-scale, so that no slice sits on its tap and regenerates slowly.
Vsrc src 0 {(vrefp + vrefn) / 2 + (vrefp - vrefn) / 32}
Rsrc src vin 200

* mid-supply reference for the crossings
Rhalf_top vddd half 1meg
Rhalf_bottom half 0 1meg

.control
set num_threads=1
save v(half) v(vddd) i(vddd) v(vdda) i(vdda)
+ v(xadc.clk_1) v(xadc.clkb_1) v(xadc.conn_1) v(xadc.connb_1) v(xadc.equalise_1) v(xadc.equaliseb_1)
+ v(xadc.clk_15) v(xadc.clkb_15) v(xadc.conn_15) v(xadc.connb_15) v(xadc.equalise_15) v(xadc.equaliseb_15)

* Only the first cycle is run. It starts from the operating point, which is the tracking phase's own
* steady state, so at tt its figures read within 0.05 ps of the third cycle's and VDDD 1.3% above.
* A 15 ps step keeps every figure within 1.5 ps of a 2 ps step's in a fifth of the time.
tran 15p 7.5n

let high = 0.8 * v(vddd)[0]
let low = 0.2 * v(vddd)[0]
set ps = _ps
set ns = _ns

* slice 1 sits beside the clock block, slice 15 at the far end of the row
foreach slice 1 15
  if $slice = 1
    set end = first
  else
    set end = last
  end

  * sampling edge near 1.7 ns, reset edge near 4.2 ns, next sampling edge
  meas tran t_clk_rise when v(xadc.clk_$slice)=v(half) rise=1 td=1n
  meas tran t_clkb_fall when v(xadc.clkb_$slice)=v(half) fall=1 td=1n
  meas tran t_conn_fall when v(xadc.conn_$slice)=v(half) fall=1 td=1n
  meas tran t_connb_rise when v(xadc.connb_$slice)=v(half) rise=1 td=1n
  meas tran t_clk_fall when v(xadc.clk_$slice)=v(half) fall=1 td=3n
  meas tran t_clkb_rise when v(xadc.clkb_$slice)=v(half) rise=1 td=3n
  meas tran t_eq_rise when v(xadc.equalise_$slice)=v(half) rise=1 td=3n
  meas tran t_eq_fall when v(xadc.equalise_$slice)=v(half) fall=1 td=3n
  meas tran t_eqb_fall when v(xadc.equaliseb_$slice)=v(half) fall=1 td=3n
  meas tran t_eqb_rise when v(xadc.equaliseb_$slice)=v(half) rise=1 td=3n
  meas tran t_conn_rise when v(xadc.conn_$slice)=v(half) rise=1 td=3n
  meas tran t_connb_fall when v(xadc.connb_$slice)=v(half) fall=1 td=3n
  meas tran t_clk_next when v(xadc.clk_$slice)=v(half) rise=1 td=6n
  meas tran t_clkb_next when v(xadc.clkb_$slice)=v(half) fall=1 td=6n
  meas tran t_conn_next when v(xadc.conn_$slice)=v(half) fall=1 td=6n
  meas tran t_connb_next when v(xadc.connb_$slice)=v(half) rise=1 td=6n

  * both switches of each pair open before the latch is powered
  let lead = (min(t_clk_rise, t_clkb_fall) - max(t_conn_fall, t_connb_rise)) * 1e12
  let lead_next = (min(t_clk_next, t_clkb_next) - max(t_conn_next, t_connb_next)) * 1e12
  let conn_lead = min(lead, lead_next)

  * equalising pulse: both halves of the gate on together
  let equalise = (min(t_eq_fall, t_eqb_rise) - max(t_eq_rise, t_eqb_fall)) * 1e9
  let equalise_start = (max(t_eq_rise, t_eqb_fall) - max(t_clk_fall, t_clkb_rise)) * 1e12

  * the latch equalised and released before it is reconnected
  let release_gap = (min(t_conn_rise, t_connb_fall) - max(t_eq_fall, t_eqb_rise)) * 1e12
  let conn_delay = (min(t_conn_rise, t_connb_fall) - t_clk_fall) * 1e9
  let track = (min(t_conn_next, t_connb_next) - max(t_conn_rise, t_connb_fall)) * 1e9
  let skew = max(abs(t_clk_rise - t_clkb_fall), abs(t_clk_fall - t_clkb_rise)) * 1e12

  * edges that move VIN: connb's and equaliseb's falls, and conn's rise, 80% to 20% of the supply
  meas tran connb_slew trig v(xadc.connb_$slice) val=$&high fall=1 td=3n targ v(xadc.connb_$slice) val=$&low fall=1 td=3n
  meas tran equaliseb_slew trig v(xadc.equaliseb_$slice) val=$&high fall=1 td=3n targ v(xadc.equaliseb_$slice) val=$&low fall=1 td=3n
  meas tran conn_slew trig v(xadc.conn_$slice) val=$&low rise=1 td=3n targ v(xadc.conn_$slice) val=$&high rise=1 td=3n
  let connb_fall = connb_slew * 1e12
  let equaliseb_fall = equaliseb_slew * 1e12
  let conn_rise = conn_slew * 1e12

  echo "conn_lead_$end$ps = $&conn_lead"
  echo "equalise_$end$ns = $&equalise"
  echo "equalise_start_$end$ps = $&equalise_start"
  echo "release_gap_$end$ps = $&release_gap"
  echo "conn_delay_$end$ns = $&conn_delay"
  echo "track_$end$ns = $&track"
  echo "skew_$end$ps = $&skew"
  echo "connb_fall_$end$ps = $&connb_fall"
  echo "equaliseb_fall_$end$ps = $&equaliseb_fall"
  echo "conn_rise_$end$ps = $&conn_rise"

  let conn_lead_$end = conn_lead
  let equalise_$end = equalise
  let equalise_start_$end = equalise_start
  let clk_rise_$end = t_clk_rise
  let conn_fall_$end = t_conn_fall
end

* how much later the far slice's latch is powered and its sample taken
let clk_lag = (clk_rise_last - clk_rise_first) * 1e12
let conn_lag = (conn_fall_last - conn_fall_first) * 1e12
echo "clk_lag_ps = $&clk_lag"
echo "conn_lag_ps = $&conn_lag"

* the worse end under the rows' names
* clock_release's window is 0 to 200 ps, so the end nearer either bound is the worse.
let conn_lead_worse = min(conn_lead_first, conn_lead_last)
let equalise_worse = min(equalise_first, equalise_last)
let release_margin_first = min(equalise_start_first, 200 - equalise_start_first)
let release_margin_last = min(equalise_start_last, 200 - equalise_start_last)
if release_margin_first < release_margin_last
  let equalise_start_worse = equalise_start_first
else
  let equalise_start_worse = equalise_start_last
end
echo "conn_lead_ps = $&conn_lead_worse"
echo "equalise_ns = $&equalise_worse"
echo "equalise_start_ps = $&equalise_start_worse"

* supplies over the cycle read above, for the power budget
* In the converter VDDD feeds the encoder as well as the clock block, so vddd_mw is both together.
* VDDA feeds the fifteen slices and the bias current.
meas tran vddd_current avg i(vddd) from=1.5n to=6.5n
meas tran vdda_current avg i(vdda) from=1.5n to=6.5n
let vddd_power = -vddd_current * v(vddd)[0] * 1e3
let vdda_power = -vdda_current * v(vdda)[0] * 1e3
echo "vddd_mw = $&vddd_power"
echo "vdda_mw = $&vdda_power"
.endc
.end
