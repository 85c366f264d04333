# sar_ctrl power from gate-level activity
# Run from the project root: sta -no_init -no_splash -exit flow/power.tcl
# SAR_CTRL_NETLIST, SAR_CTRL_VCD and SAR_CTRL_VCD_SCOPE override the defaults.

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
set netlist [setting SAR_CTRL_NETLIST build/flow/sar_ctrl_synth.v]
set vcd [setting SAR_CTRL_VCD build/flow/sar_ctrl_activity.vcd]
set scope [setting SAR_CTRL_VCD_SCOPE logic_activity/dut]

# Read the cells and the netlist
foreach path [list $liberty $netlist $vcd] {
  if {![file readable $path]} { fail "cannot read $path" }
}
if {[catch {read_liberty $liberty} message]} { fail "read_liberty: $message" }
if {[catch {read_verilog $netlist} message]} { fail "read_verilog: $message" }
if {[catch {link_design sar_ctrl} message] || [get_cells *] eq ""} { fail "link_design: $message" }

# Clock at 2 MHz
create_clock -name clk -period 500 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]

# Estimated load of the receiving buffer and wire on every output, in pF
set_load 0.01 [all_outputs]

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
