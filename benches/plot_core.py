"""Datasheet plots of the core at tt: decision time and TDC code against input

Reads the figures that `signoff sim signoff/adc.toml comparator_delay --corner tt` and
`... tdc_codes --corner tt` printed, and writes doc/comparator_delay.png and doc/tdc_code.png.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
VTOP_LSB = 32.0


def figures(bench, corner="tt"):
    """The name = value lines of one bench run."""
    log = RUNS / f"adc.sim.{bench}" / "spec" / bench / corner / "run.log"
    if not log.exists():
        raise SystemExit(f"no run of {bench} at {corner}: run signoff sim first ({log})")
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^([a-z_0-9]+) += ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"{log} holds no figures")
    return values


def lsb_of(name):
    """Input in LSB from a name such as delay_0p25lsb_ns."""
    return float(re.search(r"_([0-9p]+)lsb", name).group(1).replace("p", "."))


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # decision time against input
    delay = figures("comparator_delay")
    points = sorted((lsb_of(name), value) for name, value in delay.items()
                    if name.startswith("delay_") and name.endswith("lsb_ns"))
    if len(points) < 8:
        raise SystemExit("comparator_delay printed too few points")
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    axis.semilogx([p[0] for p in points], [p[1] for p in points], "o-", base=2)
    axis.axvline(VTOP_LSB, color="gray", linestyle=":")
    axis.set_xlabel("differential input (LSB)")
    axis.set_ylabel("decision time (ns)")
    axis.set_title("Comparator decision time, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "comparator_delay.png", dpi=80)
    print(f"wrote doc/comparator_delay.png from {len(points)} points")

    # TDC code against input, from the measured thresholds
    tdc = figures("tdc_codes")
    thresholds = []
    for stage in range(1, 9):
        error = tdc[f"threshold_error_{stage}_codes"]
        thresholds.append(VTOP_LSB * 2.0 ** (error - (stage - 1)))
    inputs = [0.1 * 2 ** (k / 20) for k in range(0, 20 * 11)]
    codes = [sum(1 for t in thresholds if x < t) for x in inputs]
    ideal = [sum(1 for stage in range(1, 9) if x < VTOP_LSB * 2.0 ** (0.25 - (stage - 1)))
             for x in inputs]
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    axis.semilogx(inputs, codes, base=2, label="measured thresholds")
    axis.semilogx(inputs, ideal, base=2, linestyle="--", label="target (+0.25 code)")
    axis.set_xlabel("residue (LSB)")
    axis.set_ylabel("TDC code")
    axis.set_title("TDC code at TRIM_TDC 8, tt, schematic", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tdc_code.png", dpi=80)
    print("wrote doc/tdc_code.png from eight thresholds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
