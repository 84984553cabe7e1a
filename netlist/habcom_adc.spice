* habcom_adc: 4-bit flash converter, top level
.subckt habcom_adc vin vrefp vrefn ibias clk_in rst_n d0 d1 d2 d3 vdda vddd vss

* bias and clocks
Xbias ibias vbn vss habcom_bias
Xclock clk_in clk clkb conn connb equalise equaliseb vddd vss habcom_clock

* top ladder unit
Xtop tap15 vrefp vss habcom_ladder_unit

* slices
Xslice1 vin_1 vrefn tap1 clk_1 clkb_1 conn_1 connb_1 equalise_1 equaliseb_1 vbn_1 t1 vdda vss habcom_slice
Xslice2 vin_2 tap1 tap2 clk_2 clkb_2 conn_2 connb_2 equalise_2 equaliseb_2 vbn_2 t2 vdda vss habcom_slice
Xslice3 vin_3 tap2 tap3 clk_3 clkb_3 conn_3 connb_3 equalise_3 equaliseb_3 vbn_3 t3 vdda vss habcom_slice
Xslice4 vin_4 tap3 tap4 clk_4 clkb_4 conn_4 connb_4 equalise_4 equaliseb_4 vbn_4 t4 vdda vss habcom_slice
Xslice5 vin_5 tap4 tap5 clk_5 clkb_5 conn_5 connb_5 equalise_5 equaliseb_5 vbn_5 t5 vdda vss habcom_slice
Xslice6 vin_6 tap5 tap6 clk_6 clkb_6 conn_6 connb_6 equalise_6 equaliseb_6 vbn_6 t6 vdda vss habcom_slice
Xslice7 vin_7 tap6 tap7 clk_7 clkb_7 conn_7 connb_7 equalise_7 equaliseb_7 vbn_7 t7 vdda vss habcom_slice
Xslice8 vin_8 tap7 tap8 clk_8 clkb_8 conn_8 connb_8 equalise_8 equaliseb_8 vbn_8 t8 vdda vss habcom_slice
Xslice9 vin_9 tap8 tap9 clk_9 clkb_9 conn_9 connb_9 equalise_9 equaliseb_9 vbn_9 t9 vdda vss habcom_slice
Xslice10 vin_10 tap9 tap10 clk_10 clkb_10 conn_10 connb_10 equalise_10 equaliseb_10 vbn_10 t10 vdda vss habcom_slice
Xslice11 vin_11 tap10 tap11 clk_11 clkb_11 conn_11 connb_11 equalise_11 equaliseb_11 vbn_11 t11 vdda vss habcom_slice
Xslice12 vin_12 tap11 tap12 clk_12 clkb_12 conn_12 connb_12 equalise_12 equaliseb_12 vbn_12 t12 vdda vss habcom_slice
Xslice13 vin_13 tap12 tap13 clk_13 clkb_13 conn_13 connb_13 equalise_13 equaliseb_13 vbn_13 t13 vdda vss habcom_slice
Xslice14 vin_14 tap13 tap14 clk_14 clkb_14 conn_14 connb_14 equalise_14 equaliseb_14 vbn_14 t14 vdda vss habcom_slice
Xslice15 vin_15 tap14 tap15 clk_15 clkb_15 conn_15 connb_15 equalise_15 equaliseb_15 vbn_15 t15 vdda vss habcom_slice

* tracks along the row
* Slice 1 sits beside the clock block, the bias and the pins, and each net reaches slice k through k
* pieces of track one slice pitch long, as drawn (layout/habcom_slice.py).
* The kit's models set .option scale=1.0u, so the metal resistors take w and l in bare
* micrometres. A value written with a u suffix is scaled twice. ngspice ignores the models' tref
* of 30 C with a warning and takes their temperature coefficients from 27 C.
.param pitch = 44.4
.param phase_width = 0.5
.param vin_width = 1.2
.param vbn_width = 0.6

* vin: met4, 1.2 um wide, 44.4 um a slice, 0.046 Ohm/sq, 1.74 Ohm a slice at tt
Rvin_1 vin vin_1 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_2 vin_1 vin_2 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_3 vin_2 vin_3 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_4 vin_3 vin_4 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_5 vin_4 vin_5 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_6 vin_5 vin_6 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_7 vin_6 vin_7 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_8 vin_7 vin_8 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_9 vin_8 vin_9 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_10 vin_9 vin_10 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_11 vin_10 vin_11 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_12 vin_11 vin_12 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_13 vin_12 vin_13 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_14 vin_13 vin_14 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}
Rvin_15 vin_14 vin_15 sky130_fd_pr__res_generic_m4 w={vin_width} l={pitch}

* clk: met4, 0.5 um wide, 44.4 um a slice, 0.046 Ohm/sq, 4.30 Ohm a slice at tt
Rclk_1 clk clk_1 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_2 clk_1 clk_2 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_3 clk_2 clk_3 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_4 clk_3 clk_4 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_5 clk_4 clk_5 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_6 clk_5 clk_6 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_7 clk_6 clk_7 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_8 clk_7 clk_8 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_9 clk_8 clk_9 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_10 clk_9 clk_10 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_11 clk_10 clk_11 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_12 clk_11 clk_12 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_13 clk_12 clk_13 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_14 clk_13 clk_14 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclk_15 clk_14 clk_15 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}

* clkb: met4, 0.5 um wide, 44.4 um a slice, 0.046 Ohm/sq, 4.30 Ohm a slice at tt
Rclkb_1 clkb clkb_1 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_2 clkb_1 clkb_2 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_3 clkb_2 clkb_3 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_4 clkb_3 clkb_4 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_5 clkb_4 clkb_5 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_6 clkb_5 clkb_6 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_7 clkb_6 clkb_7 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_8 clkb_7 clkb_8 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_9 clkb_8 clkb_9 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_10 clkb_9 clkb_10 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_11 clkb_10 clkb_11 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_12 clkb_11 clkb_12 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_13 clkb_12 clkb_13 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_14 clkb_13 clkb_14 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rclkb_15 clkb_14 clkb_15 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}

* conn: met4, 0.5 um wide, 44.4 um a slice, 0.046 Ohm/sq, 4.30 Ohm a slice at tt
Rconn_1 conn conn_1 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_2 conn_1 conn_2 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_3 conn_2 conn_3 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_4 conn_3 conn_4 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_5 conn_4 conn_5 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_6 conn_5 conn_6 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_7 conn_6 conn_7 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_8 conn_7 conn_8 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_9 conn_8 conn_9 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_10 conn_9 conn_10 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_11 conn_10 conn_11 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_12 conn_11 conn_12 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_13 conn_12 conn_13 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_14 conn_13 conn_14 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconn_15 conn_14 conn_15 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}

* connb: met4, 0.5 um wide, 44.4 um a slice, 0.046 Ohm/sq, 4.30 Ohm a slice at tt
Rconnb_1 connb connb_1 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_2 connb_1 connb_2 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_3 connb_2 connb_3 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_4 connb_3 connb_4 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_5 connb_4 connb_5 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_6 connb_5 connb_6 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_7 connb_6 connb_7 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_8 connb_7 connb_8 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_9 connb_8 connb_9 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_10 connb_9 connb_10 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_11 connb_10 connb_11 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_12 connb_11 connb_12 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_13 connb_12 connb_13 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_14 connb_13 connb_14 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Rconnb_15 connb_14 connb_15 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}

* equalise: met4, 0.5 um wide, 44.4 um a slice, 0.046 Ohm/sq, 4.30 Ohm a slice at tt
Requalise_1 equalise equalise_1 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_2 equalise_1 equalise_2 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_3 equalise_2 equalise_3 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_4 equalise_3 equalise_4 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_5 equalise_4 equalise_5 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_6 equalise_5 equalise_6 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_7 equalise_6 equalise_7 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_8 equalise_7 equalise_8 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_9 equalise_8 equalise_9 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_10 equalise_9 equalise_10 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_11 equalise_10 equalise_11 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_12 equalise_11 equalise_12 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_13 equalise_12 equalise_13 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_14 equalise_13 equalise_14 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requalise_15 equalise_14 equalise_15 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}

* equaliseb: met4, 0.5 um wide, 44.4 um a slice, 0.046 Ohm/sq, 4.30 Ohm a slice at tt
Requaliseb_1 equaliseb equaliseb_1 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_2 equaliseb_1 equaliseb_2 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_3 equaliseb_2 equaliseb_3 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_4 equaliseb_3 equaliseb_4 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_5 equaliseb_4 equaliseb_5 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_6 equaliseb_5 equaliseb_6 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_7 equaliseb_6 equaliseb_7 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_8 equaliseb_7 equaliseb_8 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_9 equaliseb_8 equaliseb_9 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_10 equaliseb_9 equaliseb_10 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_11 equaliseb_10 equaliseb_11 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_12 equaliseb_11 equaliseb_12 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_13 equaliseb_12 equaliseb_13 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_14 equaliseb_13 equaliseb_14 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}
Requaliseb_15 equaliseb_14 equaliseb_15 sky130_fd_pr__res_generic_m4 w={phase_width} l={pitch}

* vbn: met2, 0.6 um wide, 44.4 um a slice, 0.124 Ohm/sq, 9.81 Ohm a slice at tt
Rvbn_1 vbn vbn_1 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_2 vbn_1 vbn_2 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_3 vbn_2 vbn_3 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_4 vbn_3 vbn_4 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_5 vbn_4 vbn_5 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_6 vbn_5 vbn_6 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_7 vbn_6 vbn_7 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_8 vbn_7 vbn_8 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_9 vbn_8 vbn_9 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_10 vbn_9 vbn_10 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_11 vbn_10 vbn_11 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_12 vbn_11 vbn_12 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_13 vbn_12 vbn_13 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_14 vbn_13 vbn_14 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}
Rvbn_15 vbn_14 vbn_15 sky130_fd_pr__res_generic_m2 w={vbn_width} l={pitch}

* wire loads
* The drawn slices abut and carry every net that runs along them in their own extracted wiring, so
* only each net's lead from its block or pin to the first slice is added: about 100 um of metal 2.
Cw_vin vin vss 12f
Cw_clk clk vss 12f
Cw_clkb clkb vss 12f
Cw_conn conn vss 12f
Cw_connb connb vss 12f
Cw_equalise equalise vss 12f
Cw_equaliseb equaliseb vss 12f
Cw_vbn vbn vss 12f
* 10 fF on each thermometer line to the encoder
Cw_t1 t1 vss 10f
Cw_t2 t2 vss 10f
Cw_t3 t3 vss 10f
Cw_t4 t4 vss 10f
Cw_t5 t5 vss 10f
Cw_t6 t6 vss 10f
Cw_t7 t7 vss 10f
Cw_t8 t8 vss 10f
Cw_t9 t9 vss 10f
Cw_t10 t10 vss 10f
Cw_t11 t11 vss 10f
Cw_t12 t12 vss 10f
Cw_t13 t13 vss 10f
Cw_t14 t14 vss 10f
Cw_t15 t15 vss 10f

* encoder
Xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 clk rst_n d0 d1 d2 d3 vddd vss habcom_encoder
.ends habcom_adc
