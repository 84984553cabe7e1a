Habcom clock: phases at the slices under the whole converter's load
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
Vddd vddd 0 {vddd}

Xclock clk_pin clk clkb conn connb equalise equaliseb vddd 0 habcom_clock

* fifteen slices' load on each phase: gate capacitance from their device areas plus the wiring of
* the extracted slice
Cl_clk clk 0 634f
Cl_clkb clkb 0 1094f
Cl_conn conn 0 695f
Cl_connb connb 0 750f
Cl_equalise equalise 0 501f
Cl_equaliseb equaliseb 0 596f

* mid-supply reference for the crossings
Rhalf_top vddd half 1meg
Rhalf_bottom half 0 1meg

.control
set num_threads=1
tran 2p 22n

* a settled cycle: sampling edge near 11.5 ns, reset edge near 14 ns, next sampling edge
meas tran t_clk_rise when v(clk)=v(half) rise=1 td=10n
meas tran t_clkb_fall when v(clkb)=v(half) fall=1 td=10n
meas tran t_conn_fall when v(conn)=v(half) fall=1 td=10n
meas tran t_connb_rise when v(connb)=v(half) rise=1 td=10n
meas tran t_clk_fall when v(clk)=v(half) fall=1 td=12n
meas tran t_clkb_rise when v(clkb)=v(half) rise=1 td=12n
meas tran t_eq_rise when v(equalise)=v(half) rise=1 td=12n
meas tran t_eq_fall when v(equalise)=v(half) fall=1 td=12n
meas tran t_eqb_fall when v(equaliseb)=v(half) fall=1 td=12n
meas tran t_eqb_rise when v(equaliseb)=v(half) rise=1 td=12n
meas tran t_conn_rise when v(conn)=v(half) rise=1 td=12n
meas tran t_connb_fall when v(connb)=v(half) fall=1 td=12n
meas tran t_clk_next when v(clk)=v(half) rise=1 td=15n
meas tran t_clkb_next when v(clkb)=v(half) fall=1 td=15n
meas tran t_conn_next when v(conn)=v(half) fall=1 td=15n
meas tran t_connb_next when v(connb)=v(half) rise=1 td=15n

* both switches of each pair must be open before the latch is powered
let lead = (min(t_clk_rise, t_clkb_fall) - max(t_conn_fall, t_connb_rise)) * 1e12
let lead_next = (min(t_clk_next, t_clkb_next) - max(t_conn_next, t_connb_next)) * 1e12
let conn_lead = min(lead, lead_next)

* equalising pulse: both halves of the gate on together
let equalise_width = (min(t_eq_fall, t_eqb_rise) - max(t_eq_rise, t_eqb_fall)) * 1e9
let equalise_start = (max(t_eq_rise, t_eqb_fall) - max(t_clk_fall, t_clkb_rise)) * 1e12

* the latch must be equalised and released before it is reconnected
let release_gap = (min(t_conn_rise, t_connb_fall) - max(t_eq_fall, t_eqb_rise)) * 1e12
let conn_delay = (min(t_conn_rise, t_connb_fall) - t_clk_fall) * 1e9
let track = (min(t_conn_next, t_connb_next) - max(t_conn_rise, t_connb_fall)) * 1e9

let skew_rise = abs(t_clk_rise - t_clkb_fall) * 1e12
let skew_fall = abs(t_clk_fall - t_clkb_rise) * 1e12
let skew = max(skew_rise, skew_fall)

echo "conn_lead_ps = $&conn_lead"
echo "equalise_ns = $&equalise_width"
echo "equalise_start_ps = $&equalise_start"
echo "release_gap_ps = $&release_gap"
echo "conn_delay_ns = $&conn_delay"
echo "track_ns = $&track"
echo "skew_ps = $&skew"

* edges that move VIN: connb's and equaliseb's falls, and conn's rise, 80% to 20% of the supply
let high = 0.8 * v(vddd)[0]
let low = 0.2 * v(vddd)[0]
meas tran connb_slew trig v(connb) val=$&high fall=1 td=12n targ v(connb) val=$&low fall=1 td=12n
meas tran equaliseb_slew trig v(equaliseb) val=$&high fall=1 td=12n targ v(equaliseb) val=$&low fall=1 td=12n
meas tran conn_slew trig v(conn) val=$&low rise=1 td=12n targ v(conn) val=$&high rise=1 td=12n
let connb_fall = connb_slew * 1e12
let equaliseb_fall = equaliseb_slew * 1e12
let conn_rise = conn_slew * 1e12
echo "connb_fall_ps = $&connb_fall"
echo "equaliseb_fall_ps = $&equaliseb_fall"
echo "conn_rise_ps = $&conn_rise"

* the clock block's supply over two cycles, for the power budget
meas tran vddd_current avg i(vddd) from=11.5n to=21.5n
let vddd_power = -vddd_current * v(vddd)[0] * 1e3
echo "vddd_mw = $&vddd_power"
.endc
.end
