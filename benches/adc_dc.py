"""Whole converter at DC inputs, converted in chains as in continuous operation"""

import math
import sys

from benches import converter, core, measure
from model import bench as model_bench, run as model_run
from trim import procedure
from trim.ngspice_session import SimulationError

LSB = 1.0 / 512

# about -90%, -45%, 0, +45% and +90% of full scale, each between code edges
INPUTS_LSB = [-460.3, -230.4, 0.4, 230.3, 460.4]

# six more inputs with tt at 1.2 V and 27 C, in volts, where the converter strayed furthest from
# its line when the TDC misread small residues (design notes, TDC read small residues past its
# guard)
INPUTS_TT_V = [-0.75, -0.6, -0.3, -0.2, 0.3, 0.6]

# Each chain is one ngspice process that converts its inputs one after another, the first from
# reset and the second after the first, as in continuous operation. Every conversion is judged.
# A third conversion in one process stopped on a timestep too small at ff_hot (design notes,
# CI stopped at its time limit), so a chain holds two.
CHAINS = [[1, 2], [3, 4], [0]]
CHAINS_TT = [[5, 6], [7, 8], [9, 10]]

# units whose bottom plates follow the input while tracking, as wired in adc_analog
TRACKING_UNITS = 90


def main(jobs=None, trim_workers=1, separate=False):
    """With separate, the five inputs alone, each from reset in a process of its own."""
    settings = core.corner()
    print(f"adc_dc: corner {settings['name']}", flush=True)
    inputs = [value * LSB * settings["vref"] for value in INPUTS_LSB]
    chains = CHAINS
    if separate:
        chains = [[index] for index in range(len(inputs))]
    elif (settings["process"] == "tt" and settings["vdd"] == core.TRIM_VDD
          and settings["temp"] == core.TRIM_TEMP):
        inputs += INPUTS_TT_V
        chains = CHAINS + CHAINS_TT
    vtop = settings["vref"] / 16

    def log(text):
        print(text, flush=True)

    try:
        # Trim at 1.2 V and 27 C on the core, by default one probe at a time. Guessed probes run
        # side by side take a third more CPU for about a minute less wall time.
        trim_cmp, trim_tdc = core.trim_codes(settings, log=log, workers=trim_workers)

        # convert at the corner with the trim held
        conversions, tables, cpu = converter.run(
            settings["dir"], settings["header"], settings["netlist"], inputs,
            trim_cmp, trim_tdc, settings["vdd"], settings["vref"], settings["vcm_in"],
            internal=True, log=log, jobs=jobs,
            chains=[[inputs[index] for index in chain] for chain in chains])
        order = [index for chain in chains for index in chain]
        by_input = [None] * len(inputs)
        for index, item in zip(order, conversions):
            columns = tables[item["columns"]]
            rows = converter.conversion_readings(item, columns, settings["vdd"])
            item["readings"] = [(edge, dec, code) for edge, dec, code, _ in rows]
            item["residues"] = [(dec, code, residue) for _, dec, code, residue in rows]
            item["vcm_move"] = converter.vcm_movement(columns, item["readings"])
            by_input[index] = item

        # the model at the same inputs, trim and corner, from the corner's block runs and its
        # own core sweep; the transistor runs are noise-free, so the model's noise is off
        parameters, _, _ = model_bench.characterised(settings, trim_cmp, trim_tdc, full=False,
                                                     noise_on=False, draw=False)
        model_rows = model_run.convert(settings["dir"], parameters, inputs, trim_cmp, trim_tdc)
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"adc_dc failed: {error}", file=sys.stderr)
        return 1

    # one row a conversion, in input order, with each TDC code's excess over the due code
    print("input (mV)  chain  code  decisions  first TDC  TDC codes (excess over the due code)")
    worst = (-math.inf, None, None, None)
    for index, item in enumerate(by_input):
        cells = []
        for dec, code, residue in item["residues"]:
            excess = measure.reading_excess(residue, code, vtop, procedure.TDC_TARGET_CODES)
            cells.append(f"{code}" + ("" if excess is None else f"({excess:+.2f})"))
            if excess is not None and excess > worst[0]:
                worst = (excess, item["input"], code, residue)
        chain = next(number for number, members in enumerate(chains) if index in members)
        place = "reset" if item["frame"] == 0 else "continued"
        print(f"{item['input'] * 1e3:+10.3f}  {chain}:{place:<8}  {item['code']:4d}  "
              f"{item['decisions']:9d}  {item['first_tdc']:9d}  {' '.join(cells)}")

    for index, item in enumerate(by_input):
        print(f"input_{index}_mv = {item['input'] * 1e3:.3f}")
        print(f"code_{index} = {item['code']}")
        print(f"decisions_{index} = {item['decisions']}")
        print(f"first_tdc_{index} = {item['first_tdc']}")

    # the five inputs of the specification's rows
    five = by_input[:len(INPUTS_LSB)]
    _, gain, offset = converter.print_fit([item["input"] for item in five],
                                          [item["code"] for item in five])
    # every input of the corner (eleven at tt)
    error_all, _, _ = measure.best_fit_code_error([item["input"] for item in by_input],
                                                  [item["code"] for item in by_input])
    print(f"code_error_all_lsb = {error_all:.3f}")
    # inputs beyond this read an end code (review case S4); full scale is 1.0 V
    print(f"input_range_v = {measure.input_range(gain, offset):.4f}")
    # the gain is 512/VREF codes a volt times (1 + p - N/512) for a top-plate parasitic p
    parasitic = gain * settings["vref"] / 512 - 1 + TRACKING_UNITS / 512
    print(f"top_plate_parasitic_pct = {parasitic * 100:.2f}")
    print(f"tracking_units_needed = {512 * (parasitic + 0.0216):.1f}")
    print(f"vcm_edge_mv = {max(item['vcm_move'] for item in by_input) * 1e3:.3f}")
    if worst[1] is None:
        print("adc_dc failed: no decision read a TDC code from 2 to 8", file=sys.stderr)
        return 1
    print(f"worst reading: {worst[2]} at {worst[3] * 1e3:+.3f} mV on the top plates, "
          f"input {worst[1] * 1e3:+.3f} mV")
    print(f"tdc_reading_excess_codes = {worst[0]:.3f}")
    print(f"conversion_cpu_s = {max(seconds / len(chain) for seconds, chain in zip(cpu, chains)):.1f}")

    model_codes = [row[0] for row in model_rows]
    for index, code in enumerate(model_codes):
        print(f"model_code_{index} = {code}")
    codes = [item["code"] for item in by_input]
    five_count = len(INPUTS_LSB)
    print(f"model_code_diff_lsb = {measure.max_code_difference(model_codes[:five_count], codes[:five_count])}")
    print(f"model_code_diff_all_lsb = {measure.max_code_difference(model_codes, codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
