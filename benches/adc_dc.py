"""Whole converter at five DC inputs"""

import sys

from benches import converter, core, measure
from model import bench as model_bench, run as model_run
from trim.ngspice_session import SimulationError

LSB = 1.0 / 512

# about -90%, -45%, 0, +45% and +90% of full scale, each between code edges
INPUTS_LSB = [-460.3, -230.4, 0.4, 230.3, 460.4]

# units whose bottom plates follow the input while tracking, as wired in adc_analog
TRACKING_UNITS = 90


def main(jobs=None):
    settings = core.corner()
    print(f"adc_dc: corner {settings['name']}", flush=True)
    inputs = [value * LSB * settings["vref"] for value in INPUTS_LSB]

    def log(text):
        print(text, flush=True)

    try:
        # trim at 1.2 V and 27 C on the core
        workers = min(core.TRIM_WORKERS, jobs or core.TRIM_WORKERS)
        trim_cmp, trim_tdc = core.trim_codes(settings, log=log, workers=workers)

        # convert at the corner with the trim held
        conversions, tables, cpu = converter.run(
            settings["dir"], settings["header"], settings["netlist"], inputs,
            trim_cmp, trim_tdc, settings["vdd"], settings["vref"],
            settings["vcm_in"], separate=True, internal=True, log=log, jobs=jobs)
        for item in conversions:
            columns = tables[item["columns"]]
            item["readings"] = converter.decision_readings(columns, settings["vdd"])
            item["vcm_move"] = converter.vcm_movement(columns, item["readings"])

        # the model at the same inputs, trim and corner, from its own block simulations; the
        # transistor runs are noise-free, so the model's noise is off
        parameters, _, _ = model_bench.characterised(settings, trim_cmp, trim_tdc, full=False,
                                                     noise_on=False, draw=False)
        model_rows = model_run.convert(settings["dir"], parameters, inputs, trim_cmp, trim_tdc)
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"adc_dc failed: {error}", file=sys.stderr)
        return 1

    # one row a conversion
    print("input (LSB)  code  decisions  first TDC  TDC codes")
    for value, item in zip(INPUTS_LSB, conversions):
        codes = " ".join(str(code) for _, _, code in item["readings"])
        print(f"{value:+11.1f}  {item['code']:4d}  {item['decisions']:9d}  {item['first_tdc']:9d}  {codes}")

    for index, item in enumerate(conversions):
        print(f"input_{index}_mv = {item['input'] * 1e3:.3f}")
        print(f"code_{index} = {item['code']}")
        print(f"decisions_{index} = {item['decisions']}")
        print(f"first_tdc_{index} = {item['first_tdc']}")
    _, gain, offset = converter.print_fit([item["input"] for item in conversions],
                                          [item["code"] for item in conversions])
    # inputs beyond this read an end code (review case S4); full scale is 1.0 V
    print(f"input_range_v = {measure.input_range(gain, offset):.4f}")
    # the gain is 512/VREF codes a volt times (1 + p - N/512) for a top-plate parasitic p
    parasitic = gain * settings["vref"] / 512 - 1 + TRACKING_UNITS / 512
    print(f"top_plate_parasitic_pct = {parasitic * 100:.2f}")
    print(f"tracking_units_needed = {512 * (parasitic + 0.0216):.1f}")
    print(f"vcm_edge_mv = {max(item['vcm_move'] for item in conversions) * 1e3:.3f}")
    print(f"conversion_cpu_s = {max(cpu):.1f}")
    converter.print_model_agreement(model_rows, [item["code"] for item in conversions])
    return 0


if __name__ == "__main__":
    sys.exit(main())
