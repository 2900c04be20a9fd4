# Final timing of the routed sequencer at the slow and fast corners
define_corners slow fast
set sta_recovery_removal_checks_enabled 1
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)

# A load set after the SPEF is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_check_types -max_fanout -max_slew -max_capacitance -violators
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    puts "figure $check $corner [format %.4f [sta::worst_slack -corner $corner -$side]]"
  }
}
