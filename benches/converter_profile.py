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


def windows(log):
    """ngspice's counters over each stretch of the run at one trtol."""
    rows = []
    last = dict.fromkeys(COUNTERS, 0.0)
    label = "first clock edge"
    for block in log.split("\nwindow ")[1:]:
        values = {}
        for name, pattern in COUNTERS.items():
            match = re.search(pattern, block)
            if not match:
                raise RuntimeError(f"no {name} counter at the window {block.splitlines()[0]}")
            values[name] = float(match.group(1))
        rows.append((label, {name: values[name] - last[name] for name in COUNTERS}))
        label = block.splitlines()[0].strip()
        last = values
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-lsb", type=float, default=0.4)
    parser.add_argument("--trim", type=int, nargs=2, default=(1, 1), metavar=("CMP", "TDC"))
    parser.add_argument("--reltol", type=float, default=converter.RELTOL)
    parser.add_argument("--trtol", type=int, default=converter.TRTOL,
                        help="trtol outside the decisions; 0 keeps ngspice's 1 for the whole run")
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
                               max_step=arguments.max_step, report=True)
    (folder / "convert.sp").write_text(text)
    link = folder / converter.CONTROLLER_LINK
    if not link.is_symlink():
        link.symlink_to(converter.CONTROLLER)

    # run it
    print(f"converter_profile: {arguments.input_lsb:+g} LSB at tt, reltol {arguments.reltol:g}, "
          f"trtol {arguments.trtol or 1} outside the decisions, "
          f"largest step {arguments.max_step * 1e9:g} ns", flush=True)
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

    # accepted points of each half clock period, the edge at its start
    columns = converter.read_table(folder / "outputs.txt")
    times = columns["time"]
    print(" from (us)  accepted points")
    for start in [HALF_PERIOD * k for k in range(int(times[-1] / HALF_PERIOD) + 1)]:
        count = sum(1 for when in times if start <= when < start + HALF_PERIOD)
        print(f"{start * 1e6:10.2f}  {count:15d}")

    # counters of each stretch at one trtol
    print("stretch                     accepted  rejected  iterations  CPU (s)")
    for label, row in windows(log):
        print(f"{label:26s}  {row['accepted']:8.0f}  {row['rejected']:8.0f}  "
              f"{row['iterations']:10.0f}  {row['cpu']:7.1f}")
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
