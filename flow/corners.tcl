# One corner's timing of the routed sequencer, in a session of its own with only that
# corner's Liberty loaded, as sign-off times it: the flow's final database and
# extraction, the SDC read with the tree built. Run by flow/run.sh through the flow's
# `make run`, which gives it the flow's variables; BIELT_CORNER names the corner
# (slow_hot, slow_cold or fast, from CORNERS) and BIELT_STA_REPORT the report to write.
set corner $::env(BIELT_CORNER)
set report $::env(BIELT_STA_REPORT)
file delete -force $report

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
# port delays count from the built tree's mean arrival at this corner
set ::clock_tree_built 1
read_sdc $::env(BIELT_SEQUENCER_SDC)
# the flow's own extraction of the routed nets (OpenRCX, final report stage)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_cmd_units -time ns

# written to a scratch name first, so that a session that dies leaves no report
set part $report.part
set fh [open $part w]
puts $fh "corner $corner"
puts $fh "liberty $::env([string toupper $corner]_LIB_FILES)"
close $fh
report_worst_slack -max -digits 4 >> $part
report_worst_slack -min -digits 4 >> $part
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $part
report_checks -path_delay max -group_path_count 3 -fields {slew cap input} -digits 4 >> $part
report_checks -path_delay min -group_path_count 3 -fields {slew cap input} -digits 4 >> $part
file rename -force $part $report
