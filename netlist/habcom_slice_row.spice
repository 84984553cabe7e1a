* habcom_slice_row: fifteen slices abutted along the ladder, for the checks at their seams
.subckt habcom_slice_row vin tap0 tap15 clk clkb conn connb equalise equaliseb vbn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
Xslice1 vin tap0 tap1 clk clkb conn connb equalise equaliseb vbn q1 vdd vss habcom_slice
Xslice2 vin tap1 tap2 clk clkb conn connb equalise equaliseb vbn q2 vdd vss habcom_slice
Xslice3 vin tap2 tap3 clk clkb conn connb equalise equaliseb vbn q3 vdd vss habcom_slice
Xslice4 vin tap3 tap4 clk clkb conn connb equalise equaliseb vbn q4 vdd vss habcom_slice
Xslice5 vin tap4 tap5 clk clkb conn connb equalise equaliseb vbn q5 vdd vss habcom_slice
Xslice6 vin tap5 tap6 clk clkb conn connb equalise equaliseb vbn q6 vdd vss habcom_slice
Xslice7 vin tap6 tap7 clk clkb conn connb equalise equaliseb vbn q7 vdd vss habcom_slice
Xslice8 vin tap7 tap8 clk clkb conn connb equalise equaliseb vbn q8 vdd vss habcom_slice
Xslice9 vin tap8 tap9 clk clkb conn connb equalise equaliseb vbn q9 vdd vss habcom_slice
Xslice10 vin tap9 tap10 clk clkb conn connb equalise equaliseb vbn q10 vdd vss habcom_slice
Xslice11 vin tap10 tap11 clk clkb conn connb equalise equaliseb vbn q11 vdd vss habcom_slice
Xslice12 vin tap11 tap12 clk clkb conn connb equalise equaliseb vbn q12 vdd vss habcom_slice
Xslice13 vin tap12 tap13 clk clkb conn connb equalise equaliseb vbn q13 vdd vss habcom_slice
Xslice14 vin tap13 tap14 clk clkb conn connb equalise equaliseb vbn q14 vdd vss habcom_slice
Xslice15 vin tap14 tap15 clk clkb conn connb equalise equaliseb vbn q15 vdd vss habcom_slice
.ends habcom_slice_row
