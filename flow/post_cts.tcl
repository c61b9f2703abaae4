set ::clock_tree_built 1
sta::set_preset_clr_arcs_enabled 1
source $::env(SEQUENCER_SDC)

# The SDC sets loads again, which estimated parasitics must follow.
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
