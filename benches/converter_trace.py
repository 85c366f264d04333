"""Residue before each decision against its TDC code"""

import math
import sys

from benches import converter, core
from model import characterise
from rtl import gen_skip_table
from trim.ngspice_session import SimulationError

LSB = 1.0 / 512
INPUTS_LSB = [-300.3, -12.6, 2.4, 150.7]


def trace(columns, readings, vdd, unit_volts):
    """Top-plate residue in DAC LSB 1 ns before each evaluation and the reading error of its code.

    The error is the code less the ideal 1 + log2(Vtop/|residue|), with Vtop the skip table's in
    DAC LSB, so a positive error reads the residue smaller than the table assumes. Only codes 2 to 7 bound a skip: code 1 skips nothing, which
    is why a residue above Vtop may read it, and code 8 is an undecided comparator.
    """
    rows = []
    for edge, dec, code in readings:
        evaluate = edge - converter.CLOCK_PERIOD / 2 - 1e-9
        residue = (converter.value_at(columns, "xdut.xanalog.topp", evaluate)
                   - converter.value_at(columns, "xdut.xanalog.topn", evaluate)) / unit_volts
        vtop = (converter.value_at(columns, "xdut.xanalog.vrp", evaluate)
                - converter.value_at(columns, "xdut.xanalog.vrn", evaluate))
        if vtop <= 0:
            raise ValueError(f"Vtop is {vtop * 1e3:.2f} mV at {evaluate * 1e6:.3f} us")
        octaves = math.log2(gen_skip_table.VTOP_LSB / abs(residue)) if residue else math.inf
        error = code - 1 - octaves if 2 <= code <= 7 else None
        rows.append({"edge": edge, "dec": dec, "code": code, "residue": residue,
                     "octaves": octaves, "error": error})
    return rows


def main():
    settings = core.corner()
    print(f"converter_trace: corner {settings['name']}", flush=True)
    inputs = [value * LSB * settings["vref"] for value in INPUTS_LSB]
    try:
        trim_cmp, trim_tdc = core.shipped_codes(settings["process"])
        scale = characterise.dac_scale(settings["dir"], settings["header"], settings["netlist"],
                                       lambda text: print(text, flush=True))
        unit_volts = scale["unit_step_mv"] * 1e-3
        print(f"unit_step_mv = {scale['unit_step_mv']:.5f}")
        conversions, tables, _ = converter.run(
            settings["dir"], settings["header"], settings["netlist"], inputs, trim_cmp, trim_tdc,
            settings["vdd"], settings["vref"], settings["vcm_in"], separate=True, internal=True,
            log=lambda text: print(text, flush=True))
        traces = []
        for item in conversions:
            columns = tables[item["columns"]]
            readings = converter.decision_readings(columns, settings["vdd"])
            traces.append(trace(columns, readings, settings["vdd"], unit_volts))
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"converter_trace failed: {error}", file=sys.stderr)
        return 1

    worst = -math.inf
    print("input (LSB)  decision  residue (DAC LSB)  TDC code  log2(Vtop/|r|)  error (codes)")
    for value, item, rows in zip(INPUTS_LSB, conversions, traces):
        for index, row in enumerate(rows):
            error = "" if row["error"] is None else f"{row['error']:+.2f}"
            print(f"{value:+11.1f}  {index + 1:8d}  {row['residue']:+13.2f}  {row['code']:8d}  "
                  f"{row['octaves']:14.2f}  {error}")
            if row["error"] is not None:
                worst = max(worst, row["error"])
        print(f"code_{INPUTS_LSB.index(value)} = {item['code']}")
    if worst == -math.inf:
        print("converter_trace failed: no decision read a TDC code from 2 to 7", file=sys.stderr)
        return 1
    print(f"worst_small_reading_codes = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
