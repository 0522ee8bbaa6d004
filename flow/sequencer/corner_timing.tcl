set corner $::env(CORNER)
set reports $::env(CORNER_REPORTS)

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# PARASITICS
# The kit gives one nominal rule set, so the slow corner takes its RC 11% up
# and the fast corner 11% down.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor [dict get {slow 1.11 fast 0.89} $corner]
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

# CONSTRAINTS
# The SDC sets loads, which are timed right only once the SPEF is read again
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $reports/$corner.spef

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $reports/${corner}_hold.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt

# An unconstrained design leaves the slack at infinity
foreach {name side} {setup -max hold -min} {
  set slack [worst_slack $side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "$corner $name slack is not a number: $slack"
  }
  puts [format "corner_%s_%s_slack_ns %.4f" $corner $name $slack]
}
