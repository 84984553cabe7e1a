* Habcom comparator held in tracking at @CORNER@ (deck generated from tables_check.sp by sizing.py)
.lib @LIBRARY@ @PROCESS@
.temp @TEMP@
.include @NETLIST@

vsupply vdd 0 @VDD@
vinp inp 0 @TAP@
vinn inn 0 @TAP@
ibias vdd vbn 50u
@BIAS@

@INSTANCE@

.control
set num_threads=1
@CONTROL@
.endc
.end
