# Final timing of the routed encoder at both Liberty corners

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts one set of parasitics, so both corners take it.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Every port and register constrained
# check_setup returns 1 when it finds nothing to report.
if {![check_setup -verbose]} {
  error "check_setup is not clean"
}

# Worst paths
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -fields {slew cap input_pins} -digits 3
  report_checks -path_delay min -corner $corner -fields {slew cap input_pins} -digits 3
}

# Slack lines for the script
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
    if {[llength $paths] == 0} {
      error "no $check path at the $corner corner"
    }
    set worst {}
    foreach path $paths {
      set slack [get_property $path slack]
      if {$worst eq {} || $slack < $worst} {
        set worst $slack
      }
    }
    puts [format "slack %s %s %.4f" $check $corner $worst]
  }
}
