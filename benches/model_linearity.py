"""DNL and missing codes of the real-number model from a code-density ramp, and the model's TDC
codes against the core's own at the die's trims"""

import sys

from benches import core, measure
from model import bench, run, threshold_check

# about 128 conversions a code over a ramp a little beyond full scale at the pins
CONVERSIONS = 131072
RAMP_VOLTS = 1.12


def main():
    settings = core.corner()
    bench.log(f"model_linearity: corner {settings['name']}")
    try:
        parameters, blocks, seed, trimmed = bench.trimmed_die(settings, "model_linearity")

        step = 2 * RAMP_VOLTS / (CONVERSIONS - 1)
        inputs = [-RAMP_VOLTS + step * n for n in range(CONVERSIONS)]
        rows = run.convert(settings["dir"], parameters, inputs, trimmed.trim_cmp, trimmed.trim_tdc,
                           seed=seed)
        dnl, inl, missing = measure.code_density([row[0] for row in rows])

        # the model's TDC codes against the core's, between the fit's points
        dac = blocks[0]
        core_codes = threshold_check.core_codes(settings["dir"], settings, trimmed.trim_cmp,
                                                trimmed.trim_tdc, dac["top_cm_v"], bench.log)
        fine, model_codes = threshold_check.model_codes(settings["dir"], parameters, settings,
                                                        dac["tracking_gain"], trimmed.trim_cmp,
                                                        trimmed.trim_tdc)
        steps = threshold_check.step_errors(core_codes, fine)
    except (RuntimeError, ValueError) as error:
        return bench.fail("model_linearity", error)

    with open(settings["dir"] / "linearity.txt", "w") as handle:
        handle.write("".join(f"{code} {d:.5f} {i:.5f}\n" for code, d, i in zip(range(1, 1023), dnl, inl)))
    print(f"trim_cmp = {trimmed.trim_cmp}")
    print(f"trim_tdc = {trimmed.trim_tdc}")
    print(f"inl_lsb = {max(abs(value) for value in inl):.4f}")
    print(f"dnl_lsb = {max(abs(value) for value in dnl):.4f}")
    print(f"missing_codes = {missing}")
    for (sign, magnitude), code in sorted(core_codes.items()):
        print(f"check residue {sign * magnitude:+8.3f} LSB: core code {code}, model code "
              f"{model_codes[(sign, magnitude)]}")
    for sign, code, below, above, step, error in steps:
        print(f"code {code} step {'+-'[sign < 0]}: core between {below:.2f} and {above:.2f} LSB, "
              f"model at {step:.2f} LSB, {error:.3f} code outside")
    print(f"tdc_check_differences = {sum(model_codes[key] != code for key, code in core_codes.items())}")
    print(f"tdc_step_error_codes = {max((error for *_, error in steps), default=0.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
