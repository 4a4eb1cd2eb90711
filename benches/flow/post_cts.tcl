# Timing repair with the built tree's latencies; the flow has unset SDC_FILE by now.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
