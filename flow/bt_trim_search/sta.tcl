# ---------------------------------------------------------------------------
# sta.tcl  slow and fast timing of the routed trim search
# ---------------------------------------------------------------------------
# Paths come from the environment: BT_ODB, BT_SDC, BT_SLOW_LIB, BT_FAST_LIB,
# BT_MAX_RULES, BT_MIN_RULES and BT_WORK.

# corners
define_corners slow fast
read_liberty -corner slow $env(BT_SLOW_LIB)
read_liberty -corner fast $env(BT_FAST_LIB)

# design and constraints, which carry the 5% derate
read_db $env(BT_ODB)
read_sdc $env(BT_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# parasitics, max RC at the slow corner and min RC at the fast one
foreach {corner rules} [list slow $env(BT_MAX_RULES) fast $env(BT_MIN_RULES)] {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  write_spef $env(BT_WORK)/$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $env(BT_WORK)/$corner.spef
}

# antennas on the final database
check_antennas

# slack
foreach corner {slow fast} {
  puts "slack setup $corner [worst_slack -corner $corner -max]"
  puts "slack hold $corner [worst_slack -corner $corner -min]"
  report_checks -corner $corner -path_delay min_max -group_path_count 3 \
    -format full_clock_expanded > $env(BT_WORK)/paths_$corner.rpt
}
report_check_types -max_slew -max_capacitance -violators
