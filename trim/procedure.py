"""Trim searches on FIRST_SIGN and FIRST_TDC."""

import math
from dataclasses import dataclass

VREF = 1.0
LSB_VOLTS = VREF / 512
# the replica's overdrive at the top plates, VREF/16, which the skip table takes as 35.2 DAC LSB
VTOP_VOLTS = VREF / 16
TDC_TARGET_CODES = 0.25
CMP_CODES = range(-32, 32)
TDC_CODES = range(0, 16)
DEFAULT_VOTES = 101
RESOLUTION_VOLTS = 0.05e-3


@dataclass
class TrimResult:
    trim_cmp: int
    trim_tdc: int
    residual_offset_volts: float
    probes: int


class _Prober:
    """Majority vote over repeated decisions of a tester.

    A tester must offer decide(vin_diff_volts, trim_cmp, trim_tdc) -> (sign, tdc_code). One that
    sets noise_free = True (a transient simulation) is probed once a point, any other `votes`
    times, because a noisy comparator misreads its sign close to balance.
    """

    def __init__(self, tester, votes=DEFAULT_VOTES):
        if getattr(tester, "noise_free", False):
            votes = 1
        if votes < 1 or votes % 2 == 0:
            raise ValueError("votes must be a positive odd number")
        self.tester = tester
        self.votes = votes
        self.probes = 0

    def _decide(self, vin, trim_cmp, trim_tdc):
        reading = self.tester.decide(vin, trim_cmp, trim_tdc)
        if reading is None or len(reading) != 2:
            raise ValueError(f"tester gave no reading at {vin} V, trims {trim_cmp}, {trim_tdc}")
        sign, code = reading
        if sign not in (0, 1) or not isinstance(code, int) or not 0 <= code <= 8:
            raise ValueError(f"tester gave a garbled reading {reading!r}")
        return sign, code

    def sign_fraction(self, vin, trim_cmp, trim_tdc):
        self.probes += 1
        ones = sum(self._decide(vin, trim_cmp, trim_tdc)[0] for _ in range(self.votes))
        return ones / self.votes

    def sign(self, vin, trim_cmp, trim_tdc):
        return 1 if self.sign_fraction(vin, trim_cmp, trim_tdc) > 0.5 else 0

    def code(self, vin, trim_cmp, trim_tdc):
        """Median TDC code over the votes."""
        self.probes += 1
        codes = sorted(self._decide(vin, trim_cmp, trim_tdc)[1] for _ in range(self.votes))
        return codes[len(codes) // 2]


def _first_true(low, high, predicate):
    """Smallest value in low..high for which a monotonic predicate holds, or high + 1."""
    while low <= high:
        middle = (low + high) // 2
        if predicate(middle):
            high = middle - 1
        else:
            low = middle + 1
    return low


def residual_offset(prober, trim_cmp, trim_tdc=0, span=20e-3, resolution=RESOLUTION_VOLTS,
                    start=None):
    """Input at which FIRST_SIGN flips from 0 to 1 with the trim held.

    With start, the search window begins at +-start and doubles until it holds the flip or
    reaches span, which saves probes on a trimmed die.
    """
    window = min(start, span) if start else span
    while True:
        low, high = -window, window
        if prober.sign(low, trim_cmp, trim_tdc) == 0 and prober.sign(high, trim_cmp, trim_tdc) == 1:
            break
        if window >= span:
            raise ValueError(f"FIRST_SIGN does not flip within +-{span * 1e3:g} mV at trim {trim_cmp}")
        window = min(2 * window, span)
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if prober.sign(middle, trim_cmp, trim_tdc):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def comparator_trim(prober, trim_tdc=0, log=print, step_volts=None):
    """Offset code nearest balance at 0 V, by binary search on FIRST_SIGN.

    Without step_volts both codes beside the flip get a full residual search. With the trim
    step given, the code above the flip flips somewhere between -step and 0 V and the code below
    one step higher, so a single probe at -step/2 tells which of them lies nearer balance.
    """
    codes = list(CMP_CODES)
    first = _first_true(0, len(codes) - 1, lambda i: prober.sign(0.0, codes[i], trim_tdc) == 1)
    if first == 0:
        log(f"comparator trim at its lowest code {codes[0]}: the offset is beyond its range")
        return codes[0]
    if first == len(codes):
        log(f"comparator trim at its highest code {codes[-1]}: the offset is beyond its range")
        return codes[-1]

    # Keep whichever neighbour of the flip leaves the smaller residual offset
    below, above = codes[first - 1], codes[first]
    if step_volts:
        nearer = above if prober.sign(-0.5 * step_volts, above, trim_tdc) == 0 else below
        log(f"comparator trim: flip between codes {below} and {above}, code {nearer} nearer balance")
        return nearer
    offset_below = residual_offset(prober, below, trim_tdc)
    offset_above = residual_offset(prober, above, trim_tdc)
    log(f"comparator trim: code {below} flips at {offset_below * 1e3:+.3f} mV, "
        f"code {above} at {offset_above * 1e3:+.3f} mV")
    return below if abs(offset_below) < abs(offset_above) else above


def tdc_threshold_volts(stage, target_codes=TDC_TARGET_CODES):
    """Top-plate input at which T_stage should flip: Vtop * 2^(target - (stage - 1))."""
    return VTOP_VOLTS * 2.0 ** (target_codes - (stage - 1))


def reading_error_codes(threshold_volts, stage):
    """Reading error in codes of a T_stage threshold, positive when the TDC reads small."""
    return math.log2(abs(threshold_volts) / VTOP_VOLTS) + (stage - 1)


def tdc_flip_volts(prober, stage, trim_cmp, trim_tdc, polarity=1, steps=10):
    """Input magnitude at which FIRST_TDC falls below `stage`, searched on a log scale."""
    low = math.log2(tdc_threshold_volts(stage, -3.0))
    high = math.log2(tdc_threshold_volts(stage, 3.0))
    if (prober.code(polarity * 2.0 ** low, trim_cmp, trim_tdc) < stage
            or prober.code(polarity * 2.0 ** high, trim_cmp, trim_tdc) >= stage):
        raise ValueError(f"T{stage} does not flip within 3 codes of its target at code {trim_tdc}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if prober.code(polarity * 2.0 ** middle, trim_cmp, trim_tdc) >= stage:
            low = middle
        else:
            high = middle
    return 2.0 ** (0.5 * (low + high))


def tdc_trim(prober, trim_cmp, stages=(4,), log=print, refine=True):
    """Delay code that places the listed thresholds nearest their target.

    At the target input a larger code reads fewer T set, so the search finds the smallest code at
    which FIRST_TDC falls below the stage, then keeps it or the code below, whichever reads
    nearer the target. Both input signs are used, and the median over all picks is returned.
    """
    picks = []
    last = TDC_CODES.stop - 1
    for stage in stages:
        for polarity in (1, -1):
            vin = polarity * tdc_threshold_volts(stage)
            code = _first_true(TDC_CODES.start, last,
                               lambda t: prober.code(vin, trim_cmp, t) < stage)
            if code > last:
                log(f"TDC trim: T{stage} stays set at {vin * 1e3:+.3f} mV up to code {last}")
                code = last
            elif code > TDC_CODES.start and refine:
                errors = {}
                for candidate in (code - 1, code):
                    flip = tdc_flip_volts(prober, stage, trim_cmp, candidate, polarity)
                    errors[candidate] = reading_error_codes(flip, stage)
                if abs(errors[code - 1] - TDC_TARGET_CODES) < abs(errors[code] - TDC_TARGET_CODES):
                    code -= 1
                log(f"TDC trim: T{stage} at {vin * 1e3:+.3f} mV reads "
                    + ", ".join(f"code {t}: {e:+.2f}" for t, e in sorted(errors.items())))
            picks.append(code)
    picks.sort()
    return picks[len(picks) // 2]


def trim_all(tester, votes=DEFAULT_VOTES, tdc_stages=(4,), log=print):
    """Comparator trim, TDC trim, then the residual offset with both held."""
    prober = _Prober(tester, votes)
    log(f"trim: {prober.votes} decision(s) a probe")
    trim_cmp = comparator_trim(prober, 0, log)
    trim_tdc = tdc_trim(prober, trim_cmp, tdc_stages, log)
    offset = residual_offset(prober, trim_cmp, trim_tdc)
    log(f"trim_cmp = {trim_cmp}")
    log(f"trim_tdc = {trim_tdc}")
    log(f"residual_offset_mv = {offset * 1e3:.3f}")
    return TrimResult(trim_cmp, trim_tdc, offset, prober.probes)
