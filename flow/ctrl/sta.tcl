# One corner of ctrl's routed netlist, timed alone in OpenSTA: the corner's Liberty, the
# flow's final netlist and SPEF, and the committed SDC with its 5% derate. Run by
# shadowband.flow, which sets the FLOW_STA_* variables and reads the lines between the
# markers.
read_liberty $::env(FLOW_STA_LIB)
read_verilog $::env(FLOW_STA_NETLIST)
link_design ctrl
read_sdc $::env(FLOW_STA_SDC)
read_spef $::env(FLOW_STA_SPEF)

# every path constrained, no loop, no clock missing: check_setup prints nothing
puts "== check_setup begin"
check_setup -verbose
puts "== check_setup end"

puts "== annotation begin"
report_parasitic_annotation
puts "== annotation end"

report_checks -path_delay min_max -group_path_count 3 -fields {slew cap} -digits 4

puts "== slack begin"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== slack end"
