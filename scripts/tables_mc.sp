* Habcom threshold mismatch sample, @DEVICE_LIST@ (deck generated from tables_mc.sp by tables.py)
.option seed=@SEED@
.lib @LIBRARY@ tt_mm
.temp 27

vgate g 0 0.9
egate_neg gneg 0 g 0 -1
vdrain_n dn 0 0.9
vdrain_p dp 0 -0.9

@DEVICES@

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
@WRITES@
.endc
.end
