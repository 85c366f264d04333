# sar_ctrl routed timing at one corner
# Run from the project root: FLOW_CORNER=slow sta -no_init -no_splash -exit flow/check.tcl
# FLOW_RESULTS overrides build/flow.

proc setting {name default} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $default
}

proc fail {message} {
  puts "ERROR: $message"
  exit 1
}

# Capture what a report command prints
proc captured {args} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $args} message]
  set text [sta::redirect_string_end]
  if {$status} { fail "[lindex $args 0]: $message" }
  return $text
}

set corner [setting FLOW_CORNER slow]
set results [setting FLOW_RESULTS build/flow]
set platform [setting FLOW_HOME /opt/orfs/flow]/platforms/ihp-sg13g2
switch $corner {
  slow { set liberty $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib }
  fast { set liberty $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib }
  default { fail "unknown corner $corner" }
}
set netlist $results/sar_ctrl.v
set parasitics $results/sar_ctrl.spef
set max_fanout 8

# Load the routed design with one corner
foreach path [list $liberty $netlist $parasitics flow/sar_ctrl.sdc] {
  if {![file readable $path]} { fail "cannot read $path" }
}
puts "corner $corner: $liberty"
if {[catch {read_liberty $liberty} message]} { fail "read_liberty: $message" }
if {[catch {read_verilog $netlist} message]} { fail "read_verilog: $message" }
if {[catch {link_design sar_ctrl} message] || [get_cells *] eq ""} { fail "link_design: $message" }
if {[catch {read_sdc flow/sar_ctrl.sdc} message]} { fail "read_sdc: $message" }
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
if {[catch {read_spef $parasitics} message]} { fail "read_spef: $message" }

# Check that every net with a load is annotated
# The clock tree's dummy loads (clkload*) drive no net, so only drivers with loads count.
set annotation [captured report_parasitic_annotation -report_unannotated]
if {![regexp {Found (\d+) unannotated drivers} $annotation]} {
  fail "no parasitic annotation summary"
}
set unannotated {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [$pin net] eq "NULL"} { continue }
  set net [get_nets -of_objects $pin]
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    lappend unannotated $name
  }
}
puts "unannotated drivers with loads: [llength $unannotated] $unannotated"
if {[llength $unannotated] > 0} { fail "drivers without parasitics: $unannotated" }

# Count unconstrained endpoints and unclocked registers
set setup_check [captured check_setup -verbose -unconstrained_endpoints -no_clock \
  -multiple_clock -loops -generated_clocks]
puts $setup_check
set unconstrained 0
foreach line [split $setup_check "\n"] {
  if {[regexp {^Warning: There (?:is|are) (\d+) } $line -> count]} {
    incr unconstrained $count
  }
}

# Count inputs that start no timed path, since check_setup misses an input without a delay
foreach port [get_ports -quiet [delete_from_list [all_inputs] [get_ports clk]]] {
  foreach min_max {max min} {
    set paths [captured report_checks -from $port -path_delay $min_max -format end]
    if {[string match "*No paths found*" $paths]} {
      puts "no $min_max path from [get_full_name $port]"
      incr unconstrained
    }
  }
}

# Report the worst paths of each kind
puts [captured report_checks -path_delay max -format full_clock_expanded -digits 3]
puts [captured report_checks -path_delay min -format full_clock_expanded -digits 3]
puts [captured report_check_types -recovery -removal -digits 3]
puts [captured report_clock_skew -digits 3]

# Count electrical violations
# OpenSTA takes no fanout limit from the library's default_max_fanout here, and its own count
# crashed before a timing update, so every net's loads are counted against that limit of 8.
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
puts [captured report_check_types -max_slew -max_capacitance -violators]
set fanout 0
set widest 0
foreach net [get_nets *] {
  set loads 0
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
    if {![string match sg13g2_antenna* [get_property [get_cells -of_objects $pin] ref_name]]} {
      incr loads
    }
  }
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {$loads > $widest} { set widest $loads }
  if {$loads > $max_fanout} {
    incr fanout
    puts "fanout [get_full_name $net]: $loads"
  }
}
puts "largest fanout $widest"

# Print the corner's figures
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { fail "no slack figure" }
}
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui $hold]]
puts "unconstrained_endpoints = $unconstrained"
puts "max_slew_violations = $slew"
puts "max_capacitance_violations = $capacitance"
puts "max_fanout_violations = $fanout"
