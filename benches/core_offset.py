"""Residual comparator offset after trim"""

import sys
import time

from benches import core
from trim import procedure
from trim.ngspice_session import SimulationError


class MonotonicTester:
    """A tester that skips a probe whose sign follows from an earlier one at the same condition.

    FIRST_SIGN rises with the input at a given code, so a 1 holds for every input above it and
    a 0 for every input below it. The comparator deck reads TDC code 0.
    """

    noise_free = True

    def __init__(self, tester):
        self.tester = tester
        self.condition = (core.TRIM_VDD, core.TRIM_TEMP)
        self.signs = {}
        self.runs = 0

    def set_condition(self, vdd, temp):
        if (vdd, temp) != self.condition:
            self.signs = {}
        self.condition = (vdd, temp)
        self.tester.set_condition(vdd, temp)

    def decide(self, vin, trim_cmp, trim_tdc):
        signs = self.signs.setdefault((trim_cmp, trim_tdc), {})
        if any(sign == 1 and known <= vin for known, sign in signs.items()):
            sign, source = 1, "implied"
        elif any(sign == 0 and known >= vin for known, sign in signs.items()):
            sign, source = 0, "implied"
        else:
            started = time.time()
            sign, _ = self.tester.decide(vin, trim_cmp, trim_tdc)
            self.runs += 1
            signs[vin] = sign
            source = f"{time.time() - started:.1f} s"
        print(f"core_offset: {vin * 1e3:+.4f} mV at code {trim_cmp}: sign {sign} ({source})",
              flush=True)
        return sign, 0


def main():
    settings = core.corner()
    print(f"core_offset: corner {settings['name']}, sample {settings['seed'] or 'nominal'}")

    try:
        # trim at 1.2 V and 27 C, as on the tester; the TDC reads only DONE and plays no part
        tester = MonotonicTester(
            core.core_tester(settings, log_name="comparator_probe.log", with_tdc=False))
        prober = procedure._Prober(tester)
        trim_cmp = procedure.comparator_trim(prober, 0, step_volts=core.TRIM_STEP_VOLTS)
        print(f"trim_cmp = {trim_cmp}")

        # Hold the code and measure at the corner. Probe 0 V first, since the search bisects
        # there anyway and its sign settles one end of every window. The window starts at
        # +-0.25 mV, about the size of the residuals after trim, and doubles until it holds the
        # flip. Keep the start a power of two times 1 mV: the bisection then stays on the grid it
        # has from +-1 mV and ends in the same interval.
        tester.set_condition(settings["vdd"], settings["temp"])
        tester.decide(0.0, trim_cmp, 0)
        offset = procedure.residual_offset(prober, trim_cmp, 0, start=0.25e-3)
    except (SimulationError, ValueError) as error:
        print(f"core_offset failed: {error}", file=sys.stderr)
        return 1

    print(f"residual_offset_signed_mv = {offset * 1e3:.4f}")
    print(f"residual_offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"core_probes = {prober.probes}")
    print(f"core_runs = {tester.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
