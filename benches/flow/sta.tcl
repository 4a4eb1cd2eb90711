# One corner of the routed sequencer in OpenSTA, on the files that benches/flow.py names
read_liberty $::env(SEQ_LIB)
read_verilog $::env(SEQ_ROUTED)
link_design powdcg_seq_cells
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# check_setup gives 1 when it finds nothing; benches/flow.py fails on anything else.
puts "check_setup [check_setup -verbose]"

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# the worst hold path's ends
set worst ""
foreach path [find_timing_paths -path_delay min -group_path_count 1 -sort_by_slack] {
  if {$worst eq "" || [get_property $path slack] < [get_property $worst slack]} {
    set worst $path
  }
}
puts [format "worst hold path %s to %s slack %.4f" [get_full_name [get_property $worst startpoint]] \
  [get_full_name [get_property $worst endpoint]] [get_property $worst slack]]
