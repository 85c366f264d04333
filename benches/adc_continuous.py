"""Whole converter in continuous conversion"""

import math
import sys

from benches import converter, core, measure
from model import bench as model_bench, run as model_run
from trim import procedure
from trim.ngspice_session import SimulationError

# inputs in volts; the first five at every corner, the rest at tt, where they read furthest
# from the line when the TDC misread small residues
INPUTS = [-0.9031, -0.4517, 0.0013, 0.4522, 0.9044]
INPUTS_TT = [-0.75, -0.6, -0.3, -0.2, 0.3, 0.6]

# each input is converted this often in a row and the last conversion is judged
REPEAT = 2

# ngspice processes at a time: every tt input at once, since two rounds came near the time limit
JOBS = 11


def readings_of(conversion, columns, vdd):
    """DEC, TDC code and top-plate residue of each decision of one conversion."""
    start = converter.FIRST_FRAME + converter.FRAME * conversion["frame"]
    rows = []
    for edge, dec, code in converter.decision_readings(columns, vdd, start=start,
                                                       stop=conversion["time"]):
        evaluate = edge - converter.CLOCK_PERIOD / 2 - 1e-9
        residue = (converter.value_at(columns, "xdut.xanalog.topp", evaluate)
                   - converter.value_at(columns, "xdut.xanalog.topn", evaluate))
        rows.append((dec, code, residue))
    if not rows:
        raise ValueError(f"no decisions in the conversion at {conversion['time'] * 1e6:.3f} us")
    return rows


def main():
    settings = core.corner()
    print(f"adc_continuous: corner {settings['name']}", flush=True)
    inputs = INPUTS + (INPUTS_TT if settings["process"] == "tt" else [])
    vtop = settings["vref"] / 16

    def log(text):
        print(text, flush=True)

    try:
        trim_cmp, trim_tdc = core.trim_codes(settings, log=log)
        conversions, tables, cpu = converter.run(
            settings["dir"], settings["header"], settings["netlist"], inputs,
            trim_cmp, trim_tdc, settings["vdd"], settings["vref"], settings["vcm_in"],
            separate=True, internal=True, log=log, jobs=JOBS, repeat=REPEAT)
        judged = [item for item in conversions if item["frame"] == REPEAT - 1]
        if len(judged) != len(inputs):
            raise RuntimeError(f"{len(judged)} judged conversions for {len(inputs)} inputs")
        for item in judged:
            item["readings"] = readings_of(item, tables[item["columns"]], settings["vdd"])

        # the model at the same inputs, trim and corner, noise off as in the transistor runs
        parameters, _, _ = model_bench.characterised(settings, trim_cmp, trim_tdc, full=False,
                                                     noise_on=False, draw=False)
        model_rows = model_run.convert(settings["dir"], parameters, inputs, trim_cmp, trim_tdc)
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"adc_continuous failed: {error}", file=sys.stderr)
        return 1

    # the codes of every conversion, the judged one last
    print("input (V)  codes  decisions  TDC codes, each with its excess over the due code")
    worst = (-math.inf, None, None, None)
    for item in judged:
        codes = [c["code"] for c in conversions if c["input"] == item["input"]]
        cells = []
        for dec, code, residue in item["readings"]:
            excess = measure.reading_excess(residue, code, vtop, procedure.TDC_TARGET_CODES)
            cells.append(f"{code}" + ("" if excess is None else f"({excess:+.2f})"))
            if excess is not None and excess > worst[0]:
                worst = (excess, item["input"], code, residue)
        print(f"{item['input']:+9.4f}  {'/'.join(str(c) for c in codes)}  "
              f"{item['decisions']:9d}  {' '.join(cells)}")

    for index, item in enumerate(judged):
        print(f"input_{index}_v = {item['input']:.4f}")
        print(f"code_{index} = {item['code']}")
    converter.print_fit([item["input"] for item in judged], [item["code"] for item in judged])
    if worst[1] is None:
        print("adc_continuous failed: no decision read a TDC code from 2 to 8", file=sys.stderr)
        return 1
    print(f"worst reading: {worst[2]} at {worst[3] * 1e3:+.3f} mV on the top plates, "
          f"input {worst[1]:+.4f} V")
    print(f"tdc_reading_excess_codes = {worst[0]:.3f}")
    print(f"conversion_cpu_s = {max(cpu) / REPEAT:.1f}")
    converter.print_model_agreement(model_rows, [item["code"] for item in judged])
    return 0


if __name__ == "__main__":
    sys.exit(main())
