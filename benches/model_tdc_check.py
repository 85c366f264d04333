"""The real-number model's TDC code steps against the core's own, on the die that model_linearity
converts: same mismatch sample, the trims that the model's procedure gave it, and residues between
the points that the model's parameters are fitted from"""

import sys

from benches import core
from model import bench, threshold_check


def main():
    settings = core.corner()
    bench.log(f"model_tdc_check: corner {settings['name']}")
    try:
        # the die as model_linearity trims and fits it; its sweeps are read back from
        # build/model/blocks when that run has simulated them
        parameters, blocks, _, trimmed = bench.trimmed_die(settings, "model_tdc_check")
        dac = blocks[0]
        core_codes = threshold_check.core_codes(settings["dir"], settings, trimmed.trim_cmp,
                                                trimmed.trim_tdc, dac["top_cm_v"], bench.log)
        fine, model_codes = threshold_check.model_codes(settings["dir"], parameters, settings,
                                                        dac["tracking_gain"], trimmed.trim_cmp,
                                                        trimmed.trim_tdc)
        steps = threshold_check.step_errors(core_codes, fine)
    except (RuntimeError, ValueError) as error:
        return bench.fail("model_tdc_check", error)

    print(f"trim_cmp = {trimmed.trim_cmp}")
    print(f"trim_tdc = {trimmed.trim_tdc}")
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
