Habcom clock: phases at the slices under the whole converter's load
.include ../netlist/habcom_clock.spice
.include clock_drive.inc
Vddd vddd 0 {vddd}

Xclock clk_pin clk clkb conn connb equalise equaliseb vddd 0 habcom_clock
* fifteen slices' gate load on each phase, estimated from their device areas, plus the wire
Cl_clk clk 0 200f
Cl_clkb clkb 0 360f
Cl_conn conn 0 180f
Cl_connb connb 0 200f
Cl_equalise equalise 0 170f
Cl_equaliseb equaliseb 0 135f

.control
set num_threads=1
tran 2p 22n
set wr_singlescale
set wr_vecnames
wrdata clock.dat v(clk) v(clkb) v(conn) v(connb) v(equalise) v(equaliseb) v(xclock.delayed) v(xclock.early)
.endc
.end
