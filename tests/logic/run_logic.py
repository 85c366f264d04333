#!/usr/bin/env python3
"""Run the controller's Icarus benches and print their figures."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def sources(netlist, pdk_root):
    if netlist is None:
        return [str(ROOT / "rtl" / "sar_ctrl.sv")]
    return [f"{pdk_root}/{CELLS}/sg13g2_udp.v", f"{pdk_root}/{CELLS}/sg13g2_stdcell.v", str(netlist)]


def run(bench, design, work):
    image = Path(work) / f"{bench}.vvp"
    print(f"compiling {bench}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "benches"),
                               "-o", str(image), *design, str(ROOT / "benches" / f"{bench}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stderr, file=sys.stderr)
        return None
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    print(result.stdout, flush=True)
    return result.stdout if result.returncode == 0 else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="run on this gate-level netlist instead of the RTL")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args(argv)
    design = sources(args.netlist, args.pdk_root)

    with tempfile.TemporaryDirectory() as work:
        bench = run("logic_bench", design, work)
        reset = run("logic_reset", design, work)

    # Count a bench that did not run or printed no tally as a failure
    failures = 1
    if bench:
        match = re.search(r"^(\d+) passed, (\d+) failed$", bench, re.MULTILINE)
        if match:
            failures = int(match.group(2))
    unknown = 46
    if reset:
        match = re.search(r"^unknown outputs = (\d+)$", reset, re.MULTILINE)
        if match:
            unknown = int(match.group(1))
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0 if bench and reset else 1


if __name__ == "__main__":
    sys.exit(main())
