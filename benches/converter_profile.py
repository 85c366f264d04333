"""Time points and Newton iterations of one conversion"""

import argparse
import os
import re
import subprocess
import sys

from benches import converter, measure, sim

HALF_PERIOD = converter.CLOCK_PERIOD / 2
COUNTERS = {
    "cpu": r"Total analysis time \(seconds\) = (\S+)",
    "iterations": r"Transient iterations = (\S+)",
    "accepted": r"Accepted timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
}


def segmented(text, stop):
    """The deck's transient cut at every clock edge, with ngspice's counters after each piece."""
    edges = [HALF_PERIOD * k for k in range(1, int(round(stop / HALF_PERIOD)))]
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    control = []
    for number, edge in enumerate(edges):
        control.append(f"stop when time > {edge:.6g}")
        control.append(lines[index] if number == 0 else "resume")
        control += [f"echo piece {edge:.6g}", "rusage time traniter accept rejected", "delete all"]
    control += ["resume", f"echo piece {stop:.6g}", "rusage all"]
    return "\n".join(lines[:index] + control + lines[index + 1:]) + "\n"


def pieces(log):
    """Counters of each piece of the run, as differences from the piece before."""
    rows = []
    last = dict.fromkeys(COUNTERS, 0.0)
    for block in log.split("\npiece ")[1:]:
        values = {}
        for name, pattern in COUNTERS.items():
            match = re.search(pattern, block)
            if not match:
                raise RuntimeError(f"no {name} counter after the piece ending {block.split()[0]} s")
            values[name] = float(match.group(1))
        rows.append((float(block.split()[0]), {name: values[name] - last[name] for name in COUNTERS}))
        last = values
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-lsb", type=float, default=0.4)
    parser.add_argument("--trim", type=int, nargs=2, default=(1, 1), metavar=("CMP", "TDC"))
    parser.add_argument("--reltol", type=float, default=converter.RELTOL)
    parser.add_argument("--trtol", type=int, default=converter.TRTOL,
                        help="0 keeps the trtol of 1 that ngspice sets for XSPICE devices")
    parser.add_argument("--max-step", type=float, default=converter.MAX_STEP)
    parser.add_argument("--out", default="build/profile")
    arguments = parser.parse_args()

    # write the conversion deck at tt, cut at every clock edge
    folder = converter.ROOT / arguments.out
    corner, init = sim.prepare(folder, "tt")
    text = converter.deck_text(folder / "header.spice", folder / "cells.spice",
                               [arguments.input_lsb / 512 * corner["params"]["vref"]],
                               *arguments.trim, corner["vdd"], corner["params"]["vref"],
                               corner["params"]["vcm_in"], internal=True,
                               reltol=arguments.reltol, trtol=arguments.trtol or None,
                               max_step=arguments.max_step)
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1))
    (folder / "convert.sp").write_text(segmented(text, stop))
    link = folder / converter.CONTROLLER_LINK
    if not link.is_symlink():
        link.symlink_to(converter.CONTROLLER)

    # run it
    print(f"converter_profile: {arguments.input_lsb:+g} LSB at tt, reltol {arguments.reltol:g}, "
          f"trtol {arguments.trtol or 1}, largest step {arguments.max_step * 1e9:g} ns", flush=True)
    with open(folder / "convert.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT,
                                   env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "convert.log").read_text(errors="replace")
    problems = measure.run_log_problems(log)
    if os.waitstatus_to_exitcode(status) != 0 or problems:
        print(f"converter_profile failed: {'; '.join(problems[:3]) or 'ngspice exit'}",
              file=sys.stderr)
        return 1

    # one row a half clock period, the edge at its start
    print(" from (us)  accepted  rejected  iterations  CPU (s)")
    start = 0.0
    for end, row in pieces(log):
        print(f"{start * 1e6:10.2f}  {row['accepted']:8.0f}  {row['rejected']:8.0f}  "
              f"{row['iterations']:10.0f}  {row['cpu']:7.1f}")
        start = end
    columns = converter.read_table(folder / "outputs.txt")
    result = converter.decode(columns, corner["vdd"], 1)[0]
    readings = converter.decision_readings(columns, corner["vdd"])
    print(f"code {result['code']}, {result['decisions']} decisions, (DEC, TDC) "
          f"{[(dec, code) for _, dec, code in readings]}")
    total = re.search(r"Total iterations = (\d+)", log).group(1)
    print(f"total_iterations = {total}")
    print(f"conversion_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
