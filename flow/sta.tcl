read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)

# PARASITICS
# The flow's extraction rules are nominal. They are scaled by the corner's factor
# to stand in for the maximum and minimum RC of the kit.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# CONSTRAINTS
# OpenSTA leaves preset and clear arcs out by default. They are turned on so that the
# fall of en is timed through the flops' clear to the outputs.
sta::set_preset_clr_arcs_enabled 1

# The SPEF is read again after the SDC because a later set_load is otherwise timed wrongly.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(CORNER_SPEF)

# REPORTS
set setup_report [file rootname $::env(CORNER_REPORT)].setup
check_setup -verbose > $setup_report
if {[file size $setup_report]} {
  error "check_setup found problems, see $setup_report"
}
report_checks -path_delay max -fields {slew cap} -digits 4 > $::env(CORNER_REPORT)
report_checks -path_delay min -fields {slew cap} -digits 4 >> $::env(CORNER_REPORT)
report_checks -from [get_ports en] -path_delay min_max -format end -group_path_count 20 \
  > [file rootname $::env(CORNER_REPORT)].en
