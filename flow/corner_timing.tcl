# routed lane_logic at one library corner, with the flow's extracted parasitics

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
set ::one_corner 1
source $::env(LANE_SDC)
read_spef $::env(TIMING_SPEF)

# worst path of every group
set reports $::env(TIMING_REPORTS)
report_checks -path_delay max -group_path_count 1 -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 3 > $reports/hold.rpt

# paths the constraints leave out
check_setup -verbose > $reports/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
