# OpenSTA sign-off of the routed block at one corner (the specification,
# section 8). Run by yokededge.block as `sta -no_init -exit sta.tcl` with:
#   YO_LIBS     Liberty files (kit first, then the project's), one corner
#   YO_NETLIST  routed netlist (6_final.v)     YO_TOP  top module
#   YO_SDC      the block's constraint.sdc     YO_SPEF routed parasitics
#   YO_SDC_OUT  where to write back the constraints as STA holds them
# Every report is preceded by a "YO-SECTION <name>" line; yokededge.block
# fails the corner if a section is missing or a warning appears anywhere.

puts "YO-SECTION liberty"
foreach lib $::env(YO_LIBS) {
  read_liberty $lib
}
puts "YO-SECTION design"
read_verilog $::env(YO_NETLIST)
link_design $::env(YO_TOP)
puts "YO-SECTION sdc"
read_sdc $::env(YO_SDC)
# after clock tree synthesis the clock network is real
set_propagated_clock [all_clocks]
puts "YO-SECTION spef"
read_spef $::env(YO_SPEF)

puts "YO-SECTION annotation"
report_parasitic_annotation -report_unannotated

# output pins with no net at all (e.g. a clock-tree dummy load): the only
# drivers that may lack parasitics
puts "YO-SECTION floating_outputs"
foreach pin [get_pins -hierarchical * -filter "direction==output"] {
  # (get_nets answers the string NULL for a pin without a net)
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "" || $net == "NULL" } {
    puts "floating [get_full_name $pin]"
  }
}

puts "YO-SECTION constraints_written"
write_sdc -no_timestamp $::env(YO_SDC_OUT)
puts "written $::env(YO_SDC_OUT)"

puts "YO-SECTION check_setup"
set ok [check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay \
          -no_output_delay -loops -multiple_clock -generated_clocks]
puts "check_setup_clean $ok"

puts "YO-SECTION limits"
report_check_types -max_slew -max_capacitance -max_fanout -digits 4

puts "YO-SECTION violators"
report_check_types -violators -max_delay -min_delay -recovery -removal -digits 4
puts "end of violators"

puts "YO-SECTION setup"
report_worst_slack -max -digits 4
report_tns -max -digits 4

puts "YO-SECTION hold"
report_worst_slack -min -digits 4
report_tns -min -digits 4

puts "YO-SECTION paths"
report_checks -path_delay min_max -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4

# the same worst slacks with the derates removed: with them, both must be
# smaller, which shows that the analysis above applied them
puts "YO-SECTION nominal"
unset_timing_derate
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "YO-SECTION end"
