* Habcom gm/ID and delay tables, @DEVICE_LIST@ at @CORNER@ (deck generated from tables_deck.sp by tables.py)
.lib @LIBRARY@ @PROCESS@
.temp @TEMP@

vgate g 0 0
egate_neg gneg 0 g 0 -1
vdrain_n dn 0 @VDS@
vdrain_p dp 0 -@VDS@
@BODY_SOURCES@

@DEVICES@

@RESISTORS@

.control
set num_threads=1
@SAVES@
dc vgate 0 @VDD@ 0.01
set wr_singlescale
set wr_vecnames
@WRITES@
.endc
.end
