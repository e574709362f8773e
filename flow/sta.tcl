# Routed timing at one corner
set results $::env(FLOW_RESULTS)
set out $::env(TIMING_DIR)

# Load the routed netlist and its extracted parasitics
foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_verilog $results/6_final.v
link_design emeref_ctrl
read_sdc $::env(CONSTRAINT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Record the constraints as applied
write_sdc -no_timestamp $out/applied.sdc
check_setup -verbose > $out/check_setup.rpt

# Count loaded nets without parasitics
# CTS dummy loads drive no net, so only drivers with a net are counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && $net ne "NULL"} {
    incr unannotated
  }
}
set channel [open $out/annotation.rpt w]
puts $channel $annotation
puts $channel "unannotated loaded nets: $unannotated"
close $channel

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
puts "timing at corner $::env(TIMING_CORNER) written to $out"
