"""One conversion with the TDC clear, comparator clock and capture edge traced"""

import sys

from benches import converter, core
from trim.ngspice_session import SimulationError

INPUT_V = 0.30039


def plot(columns, readings, path):
    """TDC_CLR, CK_CMP and CLK around the first two capture edges."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = readings[0][0] - 260e-9
    stop = readings[1][0] + 40e-9
    times = columns["time"]
    window = [i for i, t in enumerate(times) if start <= t <= stop]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 4.8))
    for axis, name, label in zip(axes, ["clk", "xdut.xanalog.ck_cmp", "xdut.xanalog.tdc_clr", None],
                                 ["CLK", "CK_CMP", "TDC_CLR", "T1..T8"]):
        if name:
            axis.plot([times[i] * 1e6 for i in window], [columns[name][i] for i in window])
        else:
            for stage in range(1, 9):
                axis.plot([times[i] * 1e6 for i in window],
                          [columns[f"xdut.t{stage}"][i] + 0.02 * stage for i in window])
        axis.set_ylabel(label, rotation=0, ha="right")
        for edge, _, _ in readings[:2]:
            axis.axvline(edge * 1e6, color="gray", linestyle=":")
    axes[-1].set_xlabel("time (us); dotted lines are the capture edges")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    settings = core.corner()
    print(f"review_r1: corner {settings['name']}")
    try:
        trim_cmp, trim_tdc = core.shipped_codes(settings["process"])
        conversions, columns, cpu = converter.run(
            settings["dir"], settings["header"], settings["netlist"], [INPUT_V],
            trim_cmp, trim_tdc, settings["vdd"], settings["vref"], settings["vcm_in"],
            internal=True)
        readings = converter.decision_readings(columns, settings["vdd"])
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"review_r1 failed: {error}", file=sys.stderr)
        return 1

    for index, (edge, dec, code) in enumerate(readings):
        print(f"decision_{index + 1}: edge {edge * 1e6:.3f} us, dec {dec}, tdc {code}")
    later = [code for _, _, code in readings[1:]]
    print(f"code = {conversions[0]['code']}")
    print(f"decisions = {len(readings)}")
    print(f"nonzero_tdc_after_first = {sum(1 for code in later if code > 0)}")
    print(f"conversion_cpu_s = {cpu[0]:.0f}")
    plot(columns, readings, settings["dir"] / "r1_tdc_clear.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
