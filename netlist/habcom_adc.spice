* habcom_adc: 4-bit flash converter, top level
.subckt habcom_adc vin vrefp vrefn ibias clk_in rst_n d0 d1 d2 d3 vdda vddd vss

* bias and clocks
Xbias ibias vbn vss habcom_bias
Xclock clk_in clk clkb conn connb equalise equaliseb vddd vss habcom_clock

* top ladder unit
Xtop tap15 vrefp vss habcom_ladder_unit

* slices
Xslice1 vin vrefn tap1 clk clkb conn connb equalise equaliseb vbn t1 vdda vss habcom_slice
Xslice2 vin tap1 tap2 clk clkb conn connb equalise equaliseb vbn t2 vdda vss habcom_slice
Xslice3 vin tap2 tap3 clk clkb conn connb equalise equaliseb vbn t3 vdda vss habcom_slice
Xslice4 vin tap3 tap4 clk clkb conn connb equalise equaliseb vbn t4 vdda vss habcom_slice
Xslice5 vin tap4 tap5 clk clkb conn connb equalise equaliseb vbn t5 vdda vss habcom_slice
Xslice6 vin tap5 tap6 clk clkb conn connb equalise equaliseb vbn t6 vdda vss habcom_slice
Xslice7 vin tap6 tap7 clk clkb conn connb equalise equaliseb vbn t7 vdda vss habcom_slice
Xslice8 vin tap7 tap8 clk clkb conn connb equalise equaliseb vbn t8 vdda vss habcom_slice
Xslice9 vin tap8 tap9 clk clkb conn connb equalise equaliseb vbn t9 vdda vss habcom_slice
Xslice10 vin tap9 tap10 clk clkb conn connb equalise equaliseb vbn t10 vdda vss habcom_slice
Xslice11 vin tap10 tap11 clk clkb conn connb equalise equaliseb vbn t11 vdda vss habcom_slice
Xslice12 vin tap11 tap12 clk clkb conn connb equalise equaliseb vbn t12 vdda vss habcom_slice
Xslice13 vin tap12 tap13 clk clkb conn connb equalise equaliseb vbn t13 vdda vss habcom_slice
Xslice14 vin tap13 tap14 clk clkb conn connb equalise equaliseb vbn t14 vdda vss habcom_slice
Xslice15 vin tap14 tap15 clk clkb conn connb equalise equaliseb vbn t15 vdda vss habcom_slice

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
