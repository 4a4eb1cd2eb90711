# Timing repair with the built tree's latencies. The flow has unset SDC_FILE by now, so the
# constraints come under a name of their own.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
