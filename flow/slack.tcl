set corner $::env(TRIM_CORNER)
set results $::env(TRIM_RESULTS)

read_liberty $::env(TRIM_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(TRIM_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for the log
set report $::env(TRIM_REPORTS)/slack_$corner.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# an unconstrained design reports an infinite slack
foreach {name side} {setup -max hold -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e6} {
    puts stderr "error: no constrained $name path at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
