"""One conversion at the committed tolerances and at reltol 1e-4"""

import sys

from benches import converter, core
from trim.ngspice_session import SimulationError

LSB = 1.0 / 512
INPUT_LSB = 150.7
TIGHT_RELTOL = 1e-4

# the reference keeps the trtol of 1 that ngspice sets for XSPICE devices, and a 10 ns step
TIGHT_TRTOL = None
TIGHT_MAX_STEP = 10e-9


def main():
    settings = core.corner()
    print(f"tolerance_check: corner {settings['name']}", flush=True)
    value = INPUT_LSB * LSB * settings["vref"]
    results = {}
    try:
        trim_cmp, trim_tdc = core.shipped_codes(settings["process"])
        for reltol, trtol, max_step in ((converter.RELTOL, converter.TRTOL, converter.MAX_STEP),
                                        (TIGHT_RELTOL, TIGHT_TRTOL, TIGHT_MAX_STEP)):
            workdir = settings["dir"] / f"reltol_{reltol:g}"
            conversions, columns, cpu = converter.run(
                workdir, settings["header"], settings["netlist"], [value], trim_cmp, trim_tdc,
                settings["vdd"], settings["vref"], settings["vcm_in"], internal=True,
                reltol=reltol, trtol=trtol, max_step=max_step,
                log=lambda text: print(text, flush=True))
            readings = converter.decision_readings(columns, settings["vdd"])
            results[reltol] = (conversions[0], [(dec, code) for _, dec, code in readings], cpu[0])
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"tolerance_check failed: {error}", file=sys.stderr)
        return 1

    for reltol, (item, readings, cpu) in results.items():
        print(f"reltol {reltol:g}: code {item['code']}, {item['decisions']} decisions, "
              f"(DEC, TDC) {readings}, {cpu:.0f} s CPU")
    loose, tight = results[converter.RELTOL], results[TIGHT_RELTOL]
    print(f"code_difference = {abs(loose[0]['code'] - tight[0]['code'])}")
    print(f"decision_differences = {sum(a != b for a, b in zip(loose[1], tight[1])) + abs(len(loose[1]) - len(tight[1]))}")
    print(f"cpu_ratio = {tight[2] / loose[2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
