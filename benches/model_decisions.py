"""Mean comparator decisions of the real-number model, trim found at 1.2 V and 27 C and held"""

import random
import sys

from benches import core
from model import bench, characterise, run
from trim import procedure

UNIFORM = 4096
# full-scale and over-range inputs at the pins, in volts
EDGES = [-1.5, -1.2, -1.0, 1.0, 1.2, 1.5]
DIES = 20
CODES = procedure.TDC_CODES


def main():
    settings = core.corner()
    bench.log(f"model_decisions: corner {settings['name']}")
    at_trim = (core.TRIM_VDD, core.TRIM_TEMP)
    same = abs(settings["vdd"] - at_trim[0]) < 1e-9 and abs(settings["temp"] - at_trim[1]) < 1e-9
    try:
        shipped = core.shipped_codes(settings["process"])
        blocks = characterise.blocks(settings, bench.log)
        bench.print_blocks(blocks)
        dac = blocks[0]
        vtop = bench.vtop_lsb(dac["unit_step_mv"], settings["vref"])
        print(f"vtop_lsb = {vtop:.3f}")

        # the model at 1.2 V and 27 C; the array scale and noise are the corner's
        trim_parameters, _, trim_fit = bench.characterised(
            settings, *shipped, plan="full", blocks=blocks, condition=at_trim,
            name="model_parameters_trim.txt")
        characterise.print_core(trim_fit, dac["unit_step_mv"], vtop, "trim_condition")

        # twenty model dies, each its own capacitor draw and noise, then the nominal die
        residuals, tdc_codes = [], []
        for die in range(1, DIES + 1):
            result = bench.trim_die(settings, trim_parameters, dac["tracking_gain"], seed=die, quiet=True)
            residuals.append(result.residual_offset_volts * 1e3)
            tdc_codes.append(result.trim_tdc)
            bench.log(f"model_decisions: die {die} trim {result.trim_cmp}/{result.trim_tdc}, "
                      f"residual {result.residual_offset_volts * 1e3:+.3f} mV")
        nominal_file = settings["dir"] / "model_parameters_nominal.txt"
        nominal_file.write_text("".join(line for line in trim_parameters.read_text().splitlines(True)
                                        if not line.startswith("unit_sigma ")) + "unit_sigma 0\n")
        nominal = bench.trim_die(settings, nominal_file, dac["tracking_gain"], seed=1)
        trim_cmp, trim_tdc = nominal.trim_cmp, nominal.trim_tdc

        # the corner, with the codes held
        if same:
            parameters = trim_parameters
            corner_fit = trim_fit
            if (trim_cmp, trim_tdc) != shipped:
                parameters, _, corner_fit = bench.characterised(settings, trim_cmp, trim_tdc, plan="full",
                                                                blocks=blocks)
        else:
            parameters, _, corner_fit = bench.characterised(settings, trim_cmp, trim_tdc, plan="full",
                                                            blocks=blocks)
        characterise.print_core(corner_fit, dac["unit_step_mv"], vtop)

        chooser = random.Random(4096)
        inputs = [chooser.uniform(-settings["vref"], settings["vref"]) for _ in range(UNIFORM)] + EDGES
        rows = run.convert(settings["dir"], parameters, inputs, trim_cmp, trim_tdc, seed=1)
    except (RuntimeError, ValueError) as error:
        return bench.fail("model_decisions", error)

    counts = [row[1] for row in rows]
    histogram = [counts.count(n) for n in range(12)]
    with open(settings["dir"] / "decisions.txt", "w") as handle:
        handle.write("".join(f"{n} {count}\n" for n, count in enumerate(histogram)))
    print("decisions histogram: " + " ".join(f"{n}:{count}" for n, count in enumerate(histogram) if count))
    print(f"model_dies = {DIES}")
    print(f"trimmed_offset_worst_mv = {max(abs(value) for value in residuals):.4f}")
    print(f"trimmed_offset_sigma_mv = {(sum(v * v for v in residuals) / len(residuals)) ** 0.5:.4f}")
    print(f"trim_tdc_min = {min(tdc_codes)}")
    print(f"trim_tdc_max = {max(tdc_codes)}")
    print(f"trim_tdc_room_low = {min(tdc_codes) - CODES.start}")
    print(f"trim_tdc_room_high = {CODES.stop - 1 - max(tdc_codes)}")
    print(f"trim_cmp = {trim_cmp}")
    print(f"trim_tdc = {trim_tdc}")
    print(f"max_decisions = {max(counts)}")
    print(f"mean_decisions = {sum(counts) / len(counts):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
