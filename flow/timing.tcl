# ----------------------------------------------------------------------------
# timing.tcl  routed design timed at one corner alone
# ----------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)

# ---------------------------------------------------------------- load
read_db      $results/6_final.odb
read_liberty $liberty
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef
set_cmd_units -time ns

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- checks
# check_setup returns nothing useful, so its text is read instead. The only
# endpoints allowed without a constraint are those whose hold check is cut on
# purpose, which still carry a setup bound; anything else stops the run.
with_output_to_variable findings {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -loops -generated_clocks
}
set section ""
foreach line [split $findings "\n"] {
  if { [string trim $line] eq "" } {
    continue
  }
  if { [regexp {^Warning: There (is|are) \d+ unconstrained endpoints?\.$} $line] } {
    set section unconstrained
  } elseif { $section eq "unconstrained" && [regexp {^\s+(\S+)$} $line -> name] } {
    set endpoint [get_pins -quiet $name]
    if { $endpoint eq "" } {
      set endpoint [get_ports $name]
    }
    set bound [get_property $endpoint slack_max]
    if { ![string is double -strict $bound] || abs($bound) > 1e6 } {
      puts "timing: $name has no setup bound at $corner"
      exit 1
    }
    puts "timing: $name is bounded for setup only"
  } else {
    puts "timing: check_setup at $corner: $line"
    exit 1
  }
}

# ---------------------------------------------------------------- slacks
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts "timing: no constrained path at $corner"
    exit 1
  }
}

puts "corner = $corner"
puts "liberty = [file tail $liberty]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
