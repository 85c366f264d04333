#!/bin/sh
# Controller power: recorded conversion set, replay on the routed netlist, OpenSTA
set -e
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p build/flow build/rtl

if [ ! -s build/flow/sar_ctrl.v ] || [ ! -s build/flow/sar_ctrl.spef ]; then
  echo "ERROR: no routed controller in build/flow, run make flow"
  exit 1
fi

echo "recording a conversion set on the RTL"
iverilog -g2012 -I rtl -o build/flow/activity_rtl.vvp rtl/sar_ctrl.sv tests/logic/logic_activity.sv
vvp -n build/flow/activity_rtl.vvp +record=build/flow/conversion_set.txt

echo "replaying it on the routed netlist"
iverilog -g2012 -o build/flow/activity_gl.vvp "$CELLS/sg13g2_udp.v" "$CELLS/sg13g2_stdcell.v" \
  build/flow/sar_ctrl.v tests/logic/logic_activity.sv 2>build/flow/activity_gl.log
vvp -n build/flow/activity_gl.vvp +replay=build/flow/conversion_set.txt \
  +vcd=build/flow/sar_ctrl_activity.vcd | tee build/flow/replay.log
grep -q "^[0-9]* passed, 0 failed$" build/flow/replay.log

echo "estimating power"
sta -no_init -no_splash -exit flow/power.tcl
