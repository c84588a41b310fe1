# ----------------------------------------------------------------------------
# sta_ss.tcl
# Slow-corner timing of the routed central block
# ----------------------------------------------------------------------------

foreach variable {PDK_ROOT RESULTS VIEWS} {
  if { ![info exists ::env($variable)] || $::env($variable) eq "" } {
    puts stderr "sta: $variable is not set"
    exit 1
  }
}

set block_home [file dirname [file normalize [info script]]]
set results    $::env(RESULTS)
set libraries  [list \
  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  $::env(VIEWS)/lib/updownflops_ss_1p08V_125C.lib]

# corner and libraries
puts "corner ss 1.08 V 125 C"
foreach library $libraries {
  puts "liberty $library"
  read_liberty $library
}

# routed netlist and parasitics
read_verilog $results/6_final.v
link_design central
read_sdc $block_home/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# worst path of each group, setup and hold
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3

# A path into a latch that borrows time ends at 0 slack, so the setup
# margin is read at the flip-flops and output ports past the latches too.
set edge_endpoints [concat [all_registers -edge_triggered -data_pins] [all_outputs]]
report_checks -path_delay max -to $edge_endpoints -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
puts "end of report"
exit 0
