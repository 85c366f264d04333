#!/usr/bin/env python3
"""Run the controller's Icarus benches and print their figures."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.txt"
MODEL = ROOT / "model" / "sar_adc_model.sv"
TIMEOUT_S = 600
TALLY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def controller(netlist, pdk_root):
    if netlist is None:
        return [str(ROOT / "rtl" / "sar_ctrl.sv")]
    return [f"{pdk_root}/{CELLS}/sg13g2_udp.v", f"{pdk_root}/{CELLS}/sg13g2_stdcell.v", str(netlist)]


def compile_bench(bench, design, work):
    """Compile one bench, or return None with the compiler's messages printed."""
    image = Path(work) / f"{bench}.vvp"
    print(f"compiling {bench}", flush=True)
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                                   *design, str(HERE / f"{bench}.sv")],
                                  capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"{bench}: iverilog did not run: {error}", flush=True)
        return None
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, flush=True)
        print(f"{bench}: compile failed", flush=True)
        return None
    return image


def simulate(bench, image, plusargs=()):
    """Run a compiled bench; return its output, or None if it crashed or timed out."""
    print(f"running {bench}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs],
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"{bench}: vvp did not finish: {error}", flush=True)
        return None
    print(result.stdout + result.stderr, flush=True)
    if result.returncode != 0:
        print(f"{bench}: vvp exited with {result.returncode}", flush=True)
        return None
    return result.stdout


def run(bench, design, work, plusargs=()):
    image = compile_bench(bench, design, work)
    return simulate(bench, image, plusargs) if image else None


def tally(output):
    """Failed checks in a bench's tally line, or None when it printed none."""
    match = TALLY.search(output or "")
    return int(match.group(2)) if match else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="run on this gate-level netlist instead of the RTL")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter file")
    args = parser.parse_args(argv)
    design = controller(args.netlist, args.pdk_root)

    with tempfile.TemporaryDirectory() as work:
        bench = run("logic_bench", [*design, str(MODEL)], work, [f"+parameters={args.parameters}"])
        reset = run("logic_reset", design, work)

    # Count a bench that did not compile, crashed or printed no tally as a failure
    broken = False
    failures = tally(bench)
    if failures is None:
        print("logic_bench: no tally")
        failures, broken = 1, True
    unknown = None
    if reset:
        match = re.search(r"^unknown outputs = (\d+)$", reset, re.MULTILINE)
        unknown = int(match.group(1)) if match else None
    if unknown is None or tally(reset) is None:
        print("logic_reset: no count of unknown outputs or no tally")
        unknown = unknown if unknown is not None else 46
        failures, broken = failures + 1, True
    else:
        failures += tally(reset)

    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
