Habcom switch conductance: latch node into the preamplifier in the tracking state
.include ../netlist/habcom_slice.spice
.include ../netlist/habcom_comparator.spice
.include ../netlist/habcom_srlatch.spice
.include ../netlist/habcom_ladder_unit.spice
.include ../netlist/habcom_bias.spice

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias vdda ibias 10u
Xbias ibias vbn 0 habcom_bias

* tracking state
* Static sources stand in for the clock block here. This is an operating point, where the
* block's outputs sit at the rails anyway.
Vclk clk 0 0
Vclkb clkb 0 {vddd}
Vconn conn 0 {vddd}
Vconnb connb 0 0
Vequalise equalise 0 0
Vequaliseb equaliseb 0 {vddd}

* both inputs at the tap
Vin vin 0 {vtap}
Vtap tap 0 {vtap}

* three slices: both switch halves, NMOS alone (connb high), PMOS alone (conn low)
Xboth vin open_both tap clk clkb conn connb equalise equaliseb vbn q_both vdda 0 habcom_slice
Xnmos vin open_nmos tap clk clkb conn conn equalise equaliseb vbn q_nmos vdda 0 habcom_slice
Xpmos vin open_pmos tap clk clkb connb connb equalise equaliseb vbn q_pmos vdda 0 habcom_slice

* latch node drive, one ammeter for each slice
Vforce force 0 0
Vmeter_both force xboth.outn 0
Vmeter_nmos force xnmos.outn 0
Vmeter_pmos force xpmos.outn 0

.control
set num_threads=1

* level at which the latch node draws no current
dc vforce 0.4 1.7 5m
meas dc outn_level when i(vmeter_both)=0
meas dc cm_level find v(xboth.xcomp.cm) when i(vmeter_both)=0
echo "reset_level_v = $&cm_level"

* 5 mV step up from that level
let outn_step = outn_level + 5m
dc vforce $&outn_level $&outn_step 1m
let last = length(v(force)) - 1
let dv = v(force)[last] - v(force)[0]
let g_both = (i(vmeter_both)[last] - i(vmeter_both)[0]) / dv * 1e6
let g_nmos = (i(vmeter_nmos)[last] - i(vmeter_nmos)[0]) / dv * 1e6
let g_pmos = (i(vmeter_pmos)[last] - i(vmeter_pmos)[0]) / dv * 1e6

* switch alone, from the drop across it
let dswitch = dv - (v(xboth.xcomp.a1)[last] - v(xboth.xcomp.a1)[0])
let g_switch = (i(vmeter_both)[last] - i(vmeter_both)[0]) / dswitch * 1e6

echo "conductance_us = $&g_both"
echo "conductance_nmos_us = $&g_nmos"
echo "conductance_pmos_us = $&g_pmos"
echo "switch_us = $&g_switch"
.endc
.end
