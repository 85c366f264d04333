"""The same inputs converted with the time assist on and off"""

import sys

from benches import converter, core, measure
from trim.ngspice_session import SimulationError

LSB = 1.0 / 512
INPUTS_LSB = [-300.3, -12.6, 2.4, 150.7]


def main():
    settings = core.corner()
    print(f"assist_compare: corner {settings['name']}")
    inputs = [value * LSB * settings["vref"] for value in INPUTS_LSB]
    try:
        trim_cmp, trim_tdc = core.shipped_codes(settings["process"])
        results = {}
        for assist in (True, False):
            workdir = settings["dir"] / ("assist_on" if assist else "assist_off")
            results[assist], _, _ = converter.run(
                workdir, settings["header"], settings["netlist"], inputs, trim_cmp, trim_tdc,
                settings["vdd"], settings["vref"], settings["vcm_in"], assist=assist,
                separate=True)
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"assist_compare failed: {error}", file=sys.stderr)
        return 1

    for index, (on, off) in enumerate(zip(results[True], results[False])):
        print(f"input {INPUTS_LSB[index]:+.1f} LSB: assist on code {on['code']} "
              f"({on['decisions']} decisions, first TDC {on['first_tdc']}), "
              f"assist off code {off['code']} ({off['decisions']} decisions)")
    difference = measure.max_code_difference([r["code"] for r in results[True]],
                                             [r["code"] for r in results[False]])
    print(f"max_code_difference_lsb = {difference}")
    print(f"min_decisions_assist = {min(r['decisions'] for r in results[True])}")
    print(f"min_decisions_full = {min(r['decisions'] for r in results[False])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
