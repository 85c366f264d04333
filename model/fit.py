"""Model parameters from the core sweep"""

import math

import numpy as np

# delay table grid in DAC LSB of overdrive, two points an octave
DELAY_GRID = [2.0 ** (k / 2) for k in range(-8, 21)]

# the log range of the comparator used for the offset fit, in DAC LSB
LOG_RANGE = (0.4, 24.0)


def _log2(value):
    return math.log2(max(value, 1e-12))


def comparator_offset(readings):
    """Offset in DAC LSB and the log law a - b log2|v| that both branches share.

    Each decision's sign bounds the offset, because DEC is 1 only when the input exceeds it.
    Within those bounds the offset is the one that lays both branches on one line.
    """
    decided = [item for item in readings if item["main_ns"] is not None]
    low = max([item["input"] for item in decided if item["dec"] == 0], default=-50.0)
    high = min([item["input"] for item in decided if item["dec"] == 1], default=50.0)
    if low >= high:
        raise ValueError("the decisions' signs bound no offset: the comparator is not monotonic")
    best = None
    for offset in np.linspace(low, high, 401)[1:-1]:
        points = [(_log2(abs(item["input"] - offset)), item["main_ns"]) for item in decided
                  if LOG_RANGE[0] <= abs(item["input"] - offset) <= LOG_RANGE[1]]
        if len(points) < 4:
            continue
        x, y = np.array(points).T
        slope, intercept = np.polyfit(x, y, 1)
        error = float(np.sum((y - (slope * x + intercept)) ** 2))
        if best is None or error < best[0]:
            best = (error, offset, intercept, -slope)
    if best is None:
        raise ValueError("too few decisions in the comparator's log range for the offset fit")
    _, offset, intercept, octave = best
    if octave <= 0:
        raise ValueError(f"decision time does not grow as the overdrive falls ({octave:.3f} ns an octave)")
    return offset, intercept, octave


def delay_table(readings, offset, intercept, octave):
    """Decision time on DELAY_GRID for each sign, from the decisions at the held codes.

    Between simulated overdrives the table is linear in log2 of the overdrive; below the
    smallest it follows the shared log law, above the largest it is held.
    """
    tables = {}
    for sign in (1, 0):
        points = sorted((abs(item["input"] - offset), item["main_ns"]) for item in readings
                        if item["dec"] == sign and item["main_ns"] is not None)
        if len(points) < 2:
            raise ValueError(f"fewer than two decisions of sign {sign} in the sweep")
        x = np.array([_log2(v) for v, _ in points])
        y = np.array([d for _, d in points])
        column = []
        for overdrive in DELAY_GRID:
            position = _log2(overdrive)
            if position < x[0]:
                column.append(y[0] + octave * (x[0] - position))
            else:
                column.append(float(np.interp(position, x, y)))
        tables[sign] = column
    return tables


def decision_delay(tables, overdrive, positive):
    """The model's own lookup, for inverting the table."""
    column = tables[1 if positive else 0]
    position = _log2(abs(overdrive))
    grid = [_log2(v) for v in DELAY_GRID]
    if position <= grid[0]:
        slope = (column[1] - column[0]) / (grid[1] - grid[0])
        return column[0] + slope * (position - grid[0])
    return float(np.interp(position, grid, column))


def overdrive_for(tables, delay, positive):
    """Overdrive whose decision takes a given time, by bisection in log2."""
    low, high = -12.0, 12.0
    if decision_delay(tables, 2.0 ** high, positive) > delay:
        return 2.0 ** high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if decision_delay(tables, 2.0 ** middle, positive) > delay:
            low = middle
        else:
            high = middle
    return 2.0 ** (0.5 * (low + high))


def trim_step(readings, tables, offset, held_cmp):
    """Comparator trim step in DAC LSB a code, from decisions at another comparator code."""
    shifted = [item for item in readings if item["trim_cmp"] != held_cmp and item["main_ns"] is not None]
    if not shifted:
        raise ValueError("no decisions at a second comparator trim code")
    offsets = []
    for item in shifted:
        overdrive = overdrive_for(tables, item["main_ns"], item["dec"] == 1)
        moved = item["input"] - (overdrive if item["dec"] else -overdrive)
        offsets.append((offset - moved) / (item["trim_cmp"] - held_cmp))
    return float(np.mean(offsets))


def tdc_codes(intervals, threshold, step, trims=None, trim_ns=0.0):
    intervals = np.asarray(intervals, dtype=float)
    if trims is not None:
        intervals = intervals - np.asarray(trims, dtype=float) * trim_ns
    edges = threshold + step * np.arange(8)
    return np.sum(intervals[:, None] > edges[None, :], axis=1)


def _centre(mask, *axes):
    """Centre of the cells of a grid that fit best."""
    chosen = np.nonzero(mask)
    return [float(np.mean(axis[index])) for axis, index in zip(axes, chosen)]


def tdc_thresholds(readings, replica_ns, held_tdc, trim_ns=None):
    """First threshold and Vernier step in ns of interval (STOP less START), then the trim delay,
    unless it is given.

    The TDC reads an integer, so each decision only bounds the thresholds. The fit keeps the
    thresholds and step that misread the fewest codes, and takes the centre of that region.
    """
    held = [item for item in readings if item["trim_tdc"] == held_tdc and item["main_ns"] is not None]
    intervals = np.array([item["main_ns"] - replica_ns for item in held])
    codes = np.array([item["code"] for item in held])
    thresholds = np.arange(-4.0, 4.0, 0.01)
    steps = np.arange(0.3, 2.0, 0.005)
    edges = thresholds[:, None, None] + steps[None, :, None] * np.arange(8)[None, None, :]
    predicted = np.sum(intervals[None, None, :, None] > edges[:, :, None, :], axis=3)
    misread = np.sum(np.abs(predicted - codes[None, None, :]), axis=2)
    best = misread == misread.min()
    threshold_index, step_index = np.nonzero(best)
    threshold = float(np.mean(thresholds[threshold_index]))
    step = float(np.mean(steps[step_index]))
    if trim_ns is not None:
        return threshold, step, trim_ns, int(misread.min()), 0

    others = [item for item in readings if item["trim_tdc"] != held_tdc and item["main_ns"] is not None]
    if not others:
        raise ValueError("no decisions at a second TDC trim code")
    shifted = np.array([item["main_ns"] - replica_ns for item in others])
    moves = np.array([item["trim_tdc"] - held_tdc for item in others], dtype=float)
    other_codes = np.array([item["code"] for item in others])
    delays = np.arange(0.0, 0.3, 0.0005)
    wrong = np.array([np.sum(np.abs(tdc_codes(shifted, threshold, step, moves, delay) - other_codes))
                      for delay in delays])
    trim_ns = float(np.mean(delays[wrong == wrong.min()]))
    return threshold, step, trim_ns, int(misread.min()), int(wrong.min())


def core_parameters(readings, volts_per_lsb, lsb_volts, held_cmp, held_tdc, trims=None):
    """Comparator and TDC parameters of the model, in DAC LSB and ns.

    trims, the comparator's trim step in DAC LSB and the TDC's trim delay in ns from another fit,
    stands in for decisions at second codes in a sweep that holds the codes.
    """
    for item in readings:
        item["input"] = item["input_lsb"] * lsb_volts / volts_per_lsb
    held = [item for item in readings if item["trim_cmp"] == held_cmp and item["trim_tdc"] == held_tdc]
    offset, intercept, octave = comparator_offset(held)
    tables = delay_table(held, offset, intercept, octave)
    if trims is None:
        step = trim_step([item for item in readings if item["trim_tdc"] == held_tdc], tables, offset, held_cmp)
    else:
        step = trims[0]
    replica = float(np.mean([item["replica_ns"] for item in readings]))
    threshold, tdc_step, trim_ns, misread, wrong = tdc_thresholds(
        [item for item in readings if item["trim_cmp"] == held_cmp], replica, held_tdc,
        None if trims is None else trims[1])
    return {
        "offset_lsb": offset, "octave_ns": octave, "trim_step_lsb": step, "replica_ns": replica,
        "threshold_ns": threshold, "tdc_step_ns": tdc_step, "tdc_trim_ns": trim_ns,
        "tables": tables, "misread_held": misread, "misread_trim": wrong,
    }


def thresholds_lsb(parameters, positive):
    """Residue in DAC LSB at which each of T1 to T8 clears, for one sign, at the held codes."""
    levels = []
    for stage in range(8):
        delay = parameters["replica_ns"] + parameters["threshold_ns"] + stage * parameters["tdc_step_ns"]
        overdrive = overdrive_for(parameters["tables"], delay, positive)
        # the residue is the overdrive plus the offset, on either side of it
        levels.append(overdrive + parameters["offset_lsb"] if positive
                      else overdrive - parameters["offset_lsb"])
    return levels
