#!/bin/sh
# sar_ctrl place and route
set -e
cd "$(dirname "$0")/.."
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
NUM_CORES=${NUM_CORES:-2}
WORK=$PWD/build/flow/orfs
RESULTS=$WORK/results/ihp-sg13g2/sar_ctrl/base

# Start from a clean work area, so that every input change is routed afresh
rm -rf "$WORK" build/flow/sar_ctrl.v build/flow/sar_ctrl.spef build/flow/sar_ctrl.odb build/flow/sar_ctrl.gds
mkdir -p "$WORK"

# Remove the netlist again if a check fails, so that make routes again
trap 'status=$?; [ $status -eq 0 ] || rm -f build/flow/sar_ctrl.v; exit $status' EXIT

echo "routing sar_ctrl with the OpenROAD flow ($NUM_CORES cores), log in build/flow/route.log"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$WORK" \
    NUM_CORES="$NUM_CORES" finish >build/flow/route.log 2>&1; then
  tail -40 build/flow/route.log
  echo "ERROR: the flow failed"
  exit 1
fi

# Collect the routed design
cp "$RESULTS/6_final.v" build/flow/sar_ctrl.v
cp "$RESULTS/6_final.spef" build/flow/sar_ctrl.spef
cp "$RESULTS/6_final.odb" build/flow/sar_ctrl.odb
cp "$RESULTS/6_final.gds" build/flow/sar_ctrl.gds
cp "$WORK/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.log" build/flow/detailed_route.log
cp "$WORK/reports/ihp-sg13g2/sar_ctrl/base/5_route_drc.rpt" build/flow/detailed_route_drc.rpt
cp "$WORK/logs/ihp-sg13g2/sar_ctrl/base/6_report.json" build/flow/metrics.json
echo "wrote build/flow/sar_ctrl.v, .spef, .odb and .gds"

# Time each corner alone and stop on any unconstrained endpoint
for corner in slow fast; do
  echo "timing the routed design at the $corner corner"
  FLOW_CORNER=$corner sta -no_init -no_splash -exit flow/check.tcl >build/flow/timing_$corner.log 2>&1 || {
    tail -20 build/flow/timing_$corner.log
    echo "ERROR: the $corner timing check did not run"
    exit 1
  }
  grep "_ns = \|_violations = \|_endpoints = " build/flow/timing_$corner.log
  if ! grep -q "^unconstrained_endpoints = 0$" build/flow/timing_$corner.log; then
    echo "ERROR: unconstrained endpoints at the $corner corner, see build/flow/timing_$corner.log"
    exit 1
  fi
done

echo "checking antennas"
openroad -exit flow/antenna.tcl >build/flow/antenna.log 2>&1
grep "^antenna_violations = " build/flow/antenna.log
