"""DNL and missing codes of the real-number model from a code-density ramp"""

import sys

from benches import core, measure
from model import bench, run

# about 128 conversions a code over a ramp a little beyond full scale at the pins
CONVERSIONS = 131072
RAMP_VOLTS = 1.12


def main():
    settings = core.corner()
    bench.log(f"model_linearity: corner {settings['name']}")
    try:
        parameters, _, seed, trimmed = bench.trimmed_die(settings, "model_linearity")

        step = 2 * RAMP_VOLTS / (CONVERSIONS - 1)
        inputs = [-RAMP_VOLTS + step * n for n in range(CONVERSIONS)]
        rows = run.convert(settings["dir"], parameters, inputs, trimmed.trim_cmp, trimmed.trim_tdc,
                           seed=seed)
        dnl, inl, missing = measure.code_density([row[0] for row in rows])
    except (RuntimeError, ValueError) as error:
        return bench.fail("model_linearity", error)

    with open(settings["dir"] / "linearity.txt", "w") as handle:
        handle.write("".join(f"{code} {d:.5f} {i:.5f}\n" for code, d, i in zip(range(1, 1023), dnl, inl)))
    print(f"trim_cmp = {trimmed.trim_cmp}")
    print(f"trim_tdc = {trimmed.trim_tdc}")
    print(f"inl_lsb = {max(abs(value) for value in inl):.4f}")
    print(f"dnl_lsb = {max(abs(value) for value in dnl):.4f}")
    print(f"missing_codes = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
