# Routed timing at one corner

foreach name {CORNER LIBERTY NETLIST SPEF SDC REPORT} {
  if { ![info exists ::env(TIMING_$name)] || $::env(TIMING_$name) eq "" } {
    puts "timing error: TIMING_$name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)

# Time clock gates and resets
set sta_gated_clock_checks_enabled 1
set sta_recovery_removal_checks_enabled 1

# Load the corner's Liberty alone
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design mic_cal
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the constraints and the annotation
puts "timing check_setup begin"
check_setup -verbose
puts "timing check_setup end"
puts "timing annotation begin"
report_parasitic_annotation -report_unannotated
puts "timing annotation end"

# List outputs with no net
# The tree builder adds dummy loads whose outputs stay open, and those have no parasitics.
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } {
    puts "timing open output: [get_full_name $pin]"
  }
}

# Require a finite slack at every timing check
# A register that lost its clock, or a gate whose check was not inferred, would otherwise pass with
# no path at all.
proc timed { pin } {
  set setup [get_property $pin slack_max]
  set hold [get_property $pin slack_min]
  foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      return 0
    }
  }
  return 1
}

# Skip pins held by tie cells
proc tied { pin } {
  foreach driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
    if { [string match sg13g2_tie* [get_property [get_cells -of_objects $driver] ref_name]] } {
      return 1
    }
  }
  return 0
}

set flops [all_registers -edge_triggered -cells]
set latches [all_registers -level_sensitive -cells]
puts "timing registers: [llength $flops] flip-flops, [llength $latches] latches"
set untimed 0
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins]] {
  if { [tied $pin] } {
    continue
  }
  if { ![timed $pin] } {
    puts "timing untimed check: [get_full_name $pin]"
    incr untimed
  }
}

# Find the clock gate's enable pins
# A gating cell passes a clock to its output and has an input that carries none.
set gating 0
foreach cell [get_cells *] {
  set clocked_output 0
  foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
    if { [llength [get_property $pin clocks]] > 0 } {
      set clocked_output 1
    }
  }
  if { !$clocked_output } {
    continue
  }
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    if { [llength [get_property $pin clocks]] > 0 || [tied $pin] } {
      continue
    }
    if { [timed $pin] } {
      puts "timing gating check: [get_full_name $pin]\
        setup [format %.3f [get_property $pin slack_max]] ns\
        hold [format %.3f [get_property $pin slack_min]] ns"
      incr gating
    } else {
      puts "timing untimed check: [get_full_name $pin] (clock gate enable)"
      incr untimed
    }
  }
}
puts "timing gating checks: $gating"
puts "timing untimed checks: $untimed"

# Report the worst paths
set report $::env(TIMING_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts "timing electrical: [sta::max_slew_violation_count] slew,\
  [sta::max_capacitance_violation_count] capacitance, [sta::max_fanout_violation_count] fanout"

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "timing worst setup $corner: [format %.4f $setup]"
puts "timing worst hold $corner: [format %.4f $hold]"
