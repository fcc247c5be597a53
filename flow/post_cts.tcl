# POST_CTS_TCL (the flow runs it with SKIP_CTS_REPAIR_TIMING = 1): timing repair once the
# tree is built, with the SDC read again so that the clock is propagated and the port budgets
# hold the tree's latency. SDC_FILE is unset by now: the SDC comes under LESSFLIP_SDC.
# The sequencer has no clock inverter left to take off the tree: the sense enable is timed
# by the replica bitline beside the decoder, and the sequencer's RDE comes from a flop on CLK.
set ::clock_tree_built 1
read_sdc $::env(LESSFLIP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
