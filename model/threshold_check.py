"""The model's TDC codes against the core's own, at residues between the fit's points

The model reads a TDC code from its delay table and its fitted Vernier thresholds. Between the
core sweep's points the table is a straight line in log2 of the overdrive, so a threshold can
sit there where the die's does not. This check runs the core at the die's trims on a grid of
residues that the fit did not use, runs the model's first decision on a fine grid over the same
range, and bounds how far each of the model's code steps lies from where the core steps.
"""

import math
import pathlib

from model import core_sweep, run

# residues in LSB of VREF/512 at the top plates, a quarter octave apart from 16 to 64, off the
# fit's points; T2, which bounds the skip table's largest skips, lies in this range
CHECK_MAGNITUDES = [16.0 * 2 ** (k / 4 + 1 / 8) for k in range(8)]

# the skip table skips nothing on codes 0 and 1 (its one-code guard), so the step to code 1
# moves no decision and is not judged
FIRST_JUDGED_CODE = 2

# model residues over the same range, per sign
FINE_POINTS = 241


def plan(trim_cmp, trim_tdc):
    """Both signs of each check residue, at the die's own trims."""
    return [(sign * magnitude, trim_cmp, trim_tdc) for magnitude in CHECK_MAGNITUDES for sign in (1, -1)]


def core_codes(folder, settings, trim_cmp, trim_tdc, top_cm, log=print):
    """The core's TDC code at each check residue: {(sign, magnitude): code}."""
    readings = core_sweep.run(pathlib.Path(folder) / "core_check", settings["header"], settings["netlist"],
                              plan(trim_cmp, trim_tdc), settings["vdd"], settings["temp"], settings["vref"],
                              top_cm, log)
    return {(1 if item["input_lsb"] > 0 else -1, abs(item["input_lsb"])): item["code"] for item in readings}


def noiseless(parameters, folder):
    """The die's parameter file with no noise, no drawn capacitors and no sampling pedestal, so that
    the model's first decision sees the top-plate residue that the core sweep drives."""
    lines = []
    for line in pathlib.Path(parameters).read_text().splitlines():
        name = line.split()[0]
        if name == "noise_on" or name == "unit_sigma" or name.startswith("pedestal_mv_"):
            line = f"{name} 0"
        lines.append(line)
    path = pathlib.Path(folder) / "model_parameters_check.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_codes(folder, parameters, settings, tracking_gain, trim_cmp, trim_tdc):
    """The model's first TDC code on a fine grid, {sign: [(magnitude, code), ...]} in rising
    magnitude, and at the check residues themselves, {(sign, magnitude): code}."""
    low, high = math.log2(CHECK_MAGNITUDES[0]), math.log2(CHECK_MAGNITUDES[-1])
    grid = [2 ** (low + (high - low) * n / (FINE_POINTS - 1)) for n in range(FINE_POINTS)]
    points = [(sign, magnitude) for sign in (1, -1) for magnitude in grid]
    points += [(sign, magnitude) for sign in (1, -1) for magnitude in CHECK_MAGNITUDES]
    lsb = settings["vref"] / 512
    inputs = [sign * magnitude * lsb / tracking_gain for sign, magnitude in points]
    rows = run.convert(folder, noiseless(parameters, folder), inputs, trim_cmp, trim_tdc, name="threshold_check")
    codes = dict(zip(points, (row[3] for row in rows)))
    fine = {sign: [(magnitude, codes[(sign, magnitude)]) for magnitude in grid] for sign in (1, -1)}
    return fine, {(sign, magnitude): codes[(sign, magnitude)] for sign in (1, -1) for magnitude in CHECK_MAGNITUDES}


def step_errors(core, model):
    """For each sign and code step from 2 up seen by either, the smallest distance in codes (octaves
    of residue) from the model's step to the pair of check residues between which the core's code
    steps.

    A code falls as the residue grows. For a code c, the core reads c or more up to one check
    residue and less from the next, so its step lies between them (or beyond an end of the grid).
    The model's step is the largest fine residue at which it reads c or more. Zero means that the
    model's step lies inside the core's interval; the figure is a lower bound on the true distance.
    """
    errors = []
    for sign in (1, -1):
        magnitudes = sorted(m for s, m in core if s == sign)
        codes = [core[(sign, m)] for m in magnitudes]
        if any(later > earlier for earlier, later in zip(codes, codes[1:])):
            raise ValueError(f"the core's code rises with the residue on the {'+-'[sign < 0]} side: {codes}")
        fine = model[sign]
        for code in sorted(set(codes) | {c for _, c in fine}):
            if code < FIRST_JUDGED_CODE:
                continue
            # the core's interval: the last check residue that reads the code or more, and the next
            reached = [m for m, c in zip(magnitudes, codes) if c >= code]
            below = reached[-1] if reached else 0.0
            above = magnitudes[len(reached)] if len(reached) < len(magnitudes) else math.inf
            # the model's step, clamped to the fine grid's ends
            held = [m for m, c in fine if c >= code]
            step = held[-1] if held else fine[0][0] / 2 ** (1 / 16)
            if held and held[-1] == fine[-1][0]:
                step = fine[-1][0] * 2 ** (1 / 16)
            if step < below:
                error = math.log2(below / step)
            elif step > above:
                error = math.log2(step / above)
            else:
                error = 0.0
            errors.append((sign, code, below, above, step, error))
    return errors
