"""Converter measurements"""

import math
import re

LSB_VOLTS = 1.0 / 512


def best_fit_code_error(inputs, codes):
    """Worst |code - fit| in LSB after a least-squares gain and offset.

    inputs are differential volts, codes the converter's output codes.
    """
    if len(inputs) != len(codes):
        raise ValueError("inputs and codes differ in length")
    if len(inputs) < 3:
        raise ValueError("a best fit needs at least three points")
    for value in list(inputs) + list(codes):
        if value is None or not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    if len(set(inputs)) < 2:
        raise ValueError("inputs must differ")

    # least-squares line through the points
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes))
    gain = sxy / sxx
    offset = mean_y - gain * mean_x

    # residuals in codes, which are LSB of the fitted line
    residuals = [y - (gain * x + offset) for x, y in zip(inputs, codes)]
    return max(abs(r) for r in residuals), gain, offset


def input_range(gain, offset, codes=1024):
    """Smaller magnitude of the two inputs at which the fitted line leaves the code range.

    gain is in codes per volt and offset in codes at 0 V, as best_fit_code_error gives them; the
    line leaves the range at the outer edges of the end codes, -0.5 and codes - 0.5. An ideal
    10-bit converter with a 1.0 V reference gives 1.0 V.
    """
    for value in (gain, offset):
        if value is None or not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    if gain <= 0:
        raise ValueError(f"gain {gain} codes/V is not positive")
    top = (codes - 0.5 - offset) / gain
    bottom = (offset + 0.5) / gain
    if top <= 0 or bottom <= 0:
        raise ValueError(f"offset {offset} codes lies outside the code range")
    return min(top, bottom)


def code_from_bits(bits):
    """Offset-binary code from a list of bit levels, LSB first."""
    if not bits:
        raise ValueError("no bits")
    code = 0
    for position, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {position} is {bit!r}, not 0 or 1")
        code |= bit << position
    return code


def logic_level(volts, vdd):
    """0 or 1 for a settled logic output; an output between 20% and 80% of vdd is an error."""
    if volts is None or not math.isfinite(volts):
        raise ValueError(f"no level: {volts!r}")
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise ValueError(f"{volts:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def max_code_difference(codes_a, codes_b):
    """Worst |a - b| over paired codes."""
    if len(codes_a) != len(codes_b) or not codes_a:
        raise ValueError("code lists must be paired and non-empty")
    return max(abs(a - b) for a, b in zip(codes_a, codes_b))


# ngspice's words for an operating point that fell back to a transient start, a failed run
# or a value that is not a number; gmin stepping that fails and is followed by successful
# source stepping still ends in a true operating point
_RUN_PROBLEMS = re.compile(r"transient op (started|failed)|source stepping failed"
                           r"|timestep too small|\bnan\b|error", re.IGNORECASE)


def run_log_problems(text):
    """Lines of an ngspice log that void its figures: fallback operating point, failure, nan."""
    if text is None:
        raise ValueError("no log")
    if not text.strip():
        return ["empty log"]
    return [line.strip() for line in text.splitlines() if _RUN_PROBLEMS.search(line)]


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled tone: the signal bin against every other bin but DC.

    The record must hold a whole number of periods, so no window is used and the tone stays in
    one bin.
    """
    import numpy as np

    values = np.asarray(codes, dtype=float)
    count = len(values)
    if count < 16 or not np.all(np.isfinite(values)):
        raise ValueError("a spectrum needs at least 16 finite codes")
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin} outside 1 to {count // 2 - 1}")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the tone's bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def code_density(codes, size=1024):
    """DNL and INL in LSB of every inner code, and the inner codes never hit, from a ramp.

    The end codes collect everything beyond the range and are left out; each inner code's
    width is its hits against the mean hits of the inner codes.
    """
    import numpy as np

    values = np.asarray(codes)
    if len(values) == 0 or values.min() < 0 or values.max() >= size:
        raise ValueError(f"codes must lie in 0 to {size - 1}")
    hits = np.bincount(values, minlength=size)[1:size - 1].astype(float)
    if hits.sum() == 0:
        raise ValueError("the ramp hit no inner code")
    dnl = hits / hits.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    missing = int(np.sum(hits == 0))
    return dnl, inl, missing


def reading_excess(residue_volts, code, vtop_volts, target_codes=0.25):
    """TDC code less the code due to a residue, in codes; None where the code bounds no skip.

    A residue r is due 1 + target + log2(Vtop/|r|). The skip table keeps one code of guard, so a
    reading more than 1 - target above its due code reads the residue smaller than the table
    allows. Codes 0 and 1 skip nothing and are not judged; code 8, an undecided comparator, is.
    """
    for value in (residue_volts, vtop_volts, target_codes):
        if value is None or not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    if code not in range(9):
        raise ValueError(f"TDC code {code!r} outside 0 to 8")
    if vtop_volts <= 0:
        raise ValueError(f"Vtop {vtop_volts} V is not positive")
    if code < 2:
        return None
    if residue_volts == 0:
        return -math.inf
    return code - 1 - target_codes - math.log2(vtop_volts / abs(residue_volts))
