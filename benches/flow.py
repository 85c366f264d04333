"""Routed controller: violations and worst slack at the slow and fast libraries"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow"
CORNERS = ["slow", "fast"]

# the flow's inputs, from the Makefile's FLOW_INPUTS
INPUTS = ["rtl/sar_ctrl.sv", "rtl/skip_table.svh", "flow/route.sh", "flow/config.mk", "flow/sar_ctrl.sdc",
          "flow/make_tracks.tcl", "flow/fastroute.tcl", "flow/check.tcl", "flow/antenna.tcl"]
ROUTED = ["sar_ctrl.v", "sar_ctrl.spef", "sar_ctrl.odb", "detailed_route.log", "detailed_route_drc.rpt"]
CORNER_FIGURES = ["setup_slack_ns", "hold_slack_ns", "unconstrained_endpoints", "max_slew_violations",
                  "max_capacitance_violations", "max_fanout_violations"]


class CheckError(RuntimeError):
    pass


def figure(text, name, source):
    """The last value printed as 'name = value'."""
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not values:
        raise CheckError(f"{source} printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise CheckError(f"{source} printed {name} = {values[-1]}") from None


def routed_results():
    """The routed design from make flow, checked against the flow's inputs."""
    missing = [name for name in ROUTED if not (RESULTS / name).is_file()]
    if missing:
        raise CheckError(f"missing in build/flow: {', '.join(missing)}; run make all")
    routed = min((RESULTS / name).stat().st_mtime for name in ROUTED)
    newer = [name for name in INPUTS if (ROOT / name).stat().st_mtime > routed]
    if newer:
        raise CheckError(f"{', '.join(newer)} changed after the route; run make flow")


def route_drc():
    """Violations left by the detailed router, from its log and its report."""
    log = (RESULTS / "detailed_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise CheckError("the detailed route log has no violation count")
    report = (RESULTS / "detailed_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    return max(int(counts[-1]), listed)


def run(command, log, environment=None):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, **(environment or {})))
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed, see {log}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", RESULTS / "bench"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        print("flow: reading the routed controller from build/flow (make all)", flush=True)
        routed_results()

        drc = route_drc()
        print(f"flow: detailed route, {drc} DRC violations", flush=True)

        text = run(["openroad", "-exit", "flow/antenna.tcl"], workdir / "antenna.log")
        antenna = int(figure(text, "antenna_violations", "the antenna check"))
        print(f"flow: {antenna} antenna violations", flush=True)

        # time each library corner in its own session
        results = {}
        for corner in CORNERS:
            text = run(["sta", "-no_init", "-no_splash", "-exit", "flow/check.tcl"],
                       workdir / f"timing_{corner}.log", {"FLOW_CORNER": corner})
            results[corner] = {name: figure(text, name, f"the {corner} timing") for name in CORNER_FIGURES}
            values = results[corner]
            print(f"flow: {corner}, setup slack {values['setup_slack_ns']:.3f} ns, "
                  f"hold slack {values['hold_slack_ns']:.3f} ns, "
                  f"{int(values['unconstrained_endpoints'])} unconstrained endpoints, "
                  f"slew/capacitance/fanout violations {int(values['max_slew_violations'])}/"
                  f"{int(values['max_capacitance_violations'])}/{int(values['max_fanout_violations'])}",
                  flush=True)
    except (CheckError, OSError, subprocess.SubprocessError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    electrical = sum(values[name] for values in results.values() for name in CORNER_FIGURES[2:])
    violations = drc + antenna + int(electrical)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(values['setup_slack_ns'] for values in results.values()):.4f}")
    print(f"hold_slack_ns = {min(values['hold_slack_ns'] for values in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
