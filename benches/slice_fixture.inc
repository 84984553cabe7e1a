* slice fixture, shared by the slice benches: supplies, bias, clock block and loads
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias from a bench current
Iibias vdda ibias 10u
Xbias ibias vbn 0 habcom_bias
* the other fourteen tails on vbn
XTL1 vdda vbn 0 0 sky130_fd_pr__nfet_01v8 w=257.6 l=1 ad=74.7 as=74.7 pd=523.3 ps=523.3

* clock block with the whole converter's clock load
Xclock clk_pin clk clkb conn connb equalise equaliseb vddd 0 habcom_clock
* The other fourteen slices' load on each phase and the 12 fF lead: each phase's gate charge on the
* kit's typical models (make switched-capacitance) plus its wiring in the extracted slice.
Cl_clk clk 0 176f
Cl_clkb clkb 0 338f
Cl_conn conn 0 324f
Cl_connb connb 0 370f
Cl_equalise equalise 0 197f
Cl_equaliseb equaliseb 0 279f

* next stage: the encoder inputs on t7, the largest fanout of any thermometer line, and its wire
Xq_load1 vddd q 0 0 0 vddd vddd q_load1 sky130_fd_sc_hd__maj3_1
Xq_load2 q 0 vddd 0 0 vddd vddd q_load2 sky130_fd_sc_hd__maj3_1
Xq_load3 0 q vddd 0 0 vddd vddd q_load3 sky130_fd_sc_hd__o21ai_0
Xq_load4 0 q 0 0 0 0 vddd vddd q_load4 sky130_fd_sc_hd__a211oi_1
Xq_load5 0 0 0 q 0 0 vddd vddd q_load5 sky130_fd_sc_hd__a22oi_1
Cw_q q 0 10f
