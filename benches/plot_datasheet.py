"""Datasheet plots from the model benches' runs

Reads what `make plots` ran (model_decisions at the three corners, model_sndr and
model_linearity at tt) under build/signoff and writes the PNG files in doc/.
"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
PERIODS = 409


def run_folder(bench, corner):
    folders = sorted((RUNS / f"adc.sim.{bench}" / "spec" / bench).glob(f"{corner}*"))
    if not folders:
        raise SystemExit(f"no run of {bench} at {corner} under {RUNS}: run make plots")
    return folders[0]


def figures(folder):
    values = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values


def corner_sweep(corner):
    """The core sweep at the corner itself, with the scale that puts its inputs in DAC LSB.

    Away from 1.2 V and 27 C the bench also swept the core there for the trim, in a folder of
    its own.
    """
    folder = run_folder("model_decisions", corner)
    values = figures(folder)
    sweeps = sorted(folder.glob("core_sweep_*/readings.json"))
    own = [path for path in sweeps if path.parent.name != "core_sweep_1.2v_27c"] or sweeps
    if not own or "unit_step_mv" not in values:
        raise SystemExit(f"model_decisions at {corner} left no sweep or unit step")
    scale = (1.0 / 512) / (values["unit_step_mv"] * 1e-3)
    return json.loads(own[0].read_text()), scale, values


def decision_time():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data, scale, values = corner_sweep(corner)
        held = [r for r in data["readings"] if r["trim_cmp"] == values["trim_cmp"]
                and r["trim_tdc"] == values["trim_tdc"] and r["main_ns"] is not None]
        for sign, style in ((1, "-o"), (0, "--s")):
            points = sorted((abs(r["input_lsb"]) * scale, r["main_ns"]) for r in held if r["dec"] == sign
                            and (r["input_lsb"] > 0) == (sign == 1))
            if points:
                x, y = zip(*points)
                axis.semilogx(x, y, style, markersize=3,
                              label=f"{corner}, {'positive' if sign else 'negative'}")
    axis.axvline(values_vtop(), color="grey", linewidth=0.8)
    axis.set_xlabel("residue at the comparator (DAC LSB)")
    axis.set_ylabel("decision time from CK (ns)")
    axis.set_title("Comparator decision time, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "comparator_delay.png", dpi=110)


def values_vtop():
    return figures(run_folder("model_decisions", "tt"))["vtop_lsb"]


def tdc_code():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data, scale, values = corner_sweep(corner)
        held = [r for r in data["readings"] if r["trim_cmp"] == values["trim_cmp"]
                and r["trim_tdc"] == values["trim_tdc"]]
        for positive, style in ((True, "-o"), (False, "--s")):
            points = sorted((abs(r["input_lsb"]) * scale, r["code"]) for r in held
                            if (r["input_lsb"] > 0) == positive)
            x, y = zip(*points)
            axis.semilogx(x, y, style, drawstyle="steps-post", markersize=3,
                          label=f"{corner}, {'positive' if positive else 'negative'}")
    vtop = values_vtop()
    ideal = np.logspace(-1, 2.5, 400)
    axis.semilogx(ideal, np.clip(np.floor(np.log2(vtop / ideal) + 0.25) + 1, 0, 8), ":", color="black",
                  label="target (+0.25 code)")
    axis.set_xlabel("residue (DAC LSB)")
    axis.set_ylabel("TDC code")
    axis.set_title("TDC code with the trim held, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "tdc_code.png", dpi=110)


def spectrum():
    folder = run_folder("model_sndr", "tt")
    codes = np.loadtxt(folder / "spectrum_codes.txt")
    values = figures(folder)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(len(power)) * 100.0 / len(codes)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dB of the tone)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model output, 10 kHz at -1 dBFS, tt: SNDR {values['sndr_db']:.1f} dB")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_spectrum.png", dpi=110)


def linearity():
    folder = run_folder("model_linearity", "tt")
    data = np.loadtxt(folder / "linearity.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(data[:, 0], data[:, 1], linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(data[:, 0], data[:, 2], linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("Model code density, tt, one capacitor draw")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_linearity.png", dpi=110)


def decisions():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    width = 0.27
    for index, corner in enumerate(CORNERS):
        folder = run_folder("model_decisions", corner)
        data = np.loadtxt(folder / "decisions.txt")
        mean = figures(folder)["mean_decisions"]
        axis.bar(data[:, 0] + (index - 1) * width, data[:, 1], width, label=f"{corner}, mean {mean:.2f}")
    axis.set_xlabel("comparator decisions in a conversion")
    axis.set_ylabel("conversions")
    axis.set_title("Decisions over 4,096 uniform inputs, trim held")
    axis.legend(fontsize=7)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "decisions.png", dpi=110)


def main():
    for step in (decision_time, tdc_code, spectrum, linearity, decisions):
        print(f"plot: {step.__name__}", flush=True)
        step()
    return 0


if __name__ == "__main__":
    sys.exit(main())
