"""Residual comparator offset after trim"""

import sys

from benches import core
from trim import procedure
from trim.ngspice_session import SimulationError


def main():
    settings = core.corner()
    print(f"core_offset: corner {settings['name']}, sample {settings['seed'] or 'nominal'}")

    try:
        # trim at 1.2 V and 27 C, as on the tester; the TDC reads only DONE and plays no part
        tester = core.core_tester(settings, log_name="comparator_probe.log", with_tdc=False)
        prober = procedure._Prober(tester)
        trim_cmp = procedure.comparator_trim(prober, 0, step_volts=core.TRIM_STEP_VOLTS)
        print(f"trim_cmp = {trim_cmp}")

        # hold the code and measure at the corner
        tester.set_condition(settings["vdd"], settings["temp"])
        offset = procedure.residual_offset(prober, trim_cmp, 0, start=1e-3)
    except (SimulationError, ValueError) as error:
        print(f"core_offset failed: {error}", file=sys.stderr)
        return 1

    print(f"residual_offset_signed_mv = {offset * 1e3:.4f}")
    print(f"residual_offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"core_probes = {prober.probes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
