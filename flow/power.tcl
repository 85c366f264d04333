# sar_ctrl power from gate-level activity
# Run from the project root: sta -no_init -no_splash -exit flow/power.tcl
# SAR_CTRL_NETLIST, SAR_CTRL_SPEF, SAR_CTRL_VCD and SAR_CTRL_VCD_SCOPE override the defaults.

proc setting {name default} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $default
}

proc fail {message} {
  puts "ERROR: $message"
  exit 1
}

set pdk_root [setting PDK_ROOT /opt/pdk]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist [setting SAR_CTRL_NETLIST build/flow/sar_ctrl.v]
set parasitics [setting SAR_CTRL_SPEF build/flow/sar_ctrl.spef]
set vcd [setting SAR_CTRL_VCD build/flow/sar_ctrl_activity.vcd]
set scope [setting SAR_CTRL_VCD_SCOPE logic_activity/dut]

# Read the cells and the routed netlist
foreach path [list $liberty $netlist $parasitics $vcd flow/sar_ctrl.sdc] {
  if {![file readable $path]} { fail "cannot read $path" }
}
if {[catch {read_liberty $liberty} message]} { fail "read_liberty: $message" }
if {[catch {read_verilog $netlist} message]} { fail "read_verilog: $message" }
if {[catch {link_design sar_ctrl} message] || [get_cells *] eq ""} { fail "link_design: $message" }

# Constrain it as routed and annotate the extracted wiring
if {[catch {read_sdc flow/sar_ctrl.sdc} message]} { fail "read_sdc: $message" }
set_propagated_clock [all_clocks]
if {[catch {read_spef $parasitics} message]} { fail "read_spef: $message" }

# Check the annotation. The clock tree's dummy loads (clkload*) drive no net and have none.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set parasitic_summary [sta::redirect_string_end]
set unannotated {}
foreach line [lrange [split $parasitic_summary "\n"] 1 end] {
  set name [string trim $line]
  if {$name ne "" && ![string match "Found *" $name] && ![string match clkload* $name]} {
    lappend unannotated $name
  }
}
if {![string match "Found *" $parasitic_summary] || [llength $unannotated] > 0} {
  fail "drivers without parasitics: $unannotated"
}
puts "parasitics from $parasitics on every loaded net"

# Annotate switching activity from the gate-level run
puts "reading activity from $vcd (scope $scope)"
if {[catch {read_vcd -scope $scope $vcd} message]} { fail "read_vcd: $message" }
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0} {
  fail "no pin activity came from $vcd"
}

report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
if {![string is double -strict $total] || $total <= 0.0} { fail "no power figure" }
puts [format "ctrl_power_uw = %.3f" [expr {$total * 1e6}]]
