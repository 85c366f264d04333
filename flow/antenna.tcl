# sar_ctrl antenna check on the routed layout
# Run from the project root: openroad -exit flow/antenna.tcl
set database build/flow/sar_ctrl.odb
if {[info exists ::env(FLOW_RESULTS)]} { set database $::env(FLOW_RESULTS)/sar_ctrl.odb }
if {![file readable $database]} {
  puts "ERROR: cannot read $database"
  exit 1
}
read_db $database

# Check every routed net against the gate and diode areas
check_antennas -verbose
puts "antenna_violations = [ant::antenna_violation_count]"
