"""SNDR of the real-number model, 10 kHz at -1 dBFS"""

import math
import sys

from benches import core, measure
from model import bench, run

SAMPLES = 4096
# a prime number of periods in the record, near 10 kHz at 100 kS/s
PERIODS = 409
LEVEL_DBFS = -1.0


def main():
    settings = core.corner()
    bench.log(f"model_sndr: corner {settings['name']}")
    try:
        parameters, _, seed, trimmed = bench.trimmed_die(settings, "model_sndr", refit=False)

        amplitude = settings["vref"] * 10 ** (LEVEL_DBFS / 20)
        inputs = [amplitude * math.sin(2 * math.pi * PERIODS * n / SAMPLES + 0.3) for n in range(SAMPLES)]
        rows = run.convert(settings["dir"], parameters, inputs, trimmed.trim_cmp, trimmed.trim_tdc,
                           seed=seed)
        codes = [row[0] for row in rows]
        sndr = measure.sndr_db(codes, PERIODS)
    except (RuntimeError, ValueError) as error:
        return bench.fail("model_sndr", error)

    with open(settings["dir"] / "spectrum_codes.txt", "w") as handle:
        handle.write("".join(f"{code}\n" for code in codes))
    print(f"tone_khz = {PERIODS / SAMPLES * 100:.3f}")
    print(f"trim_cmp = {trimmed.trim_cmp}")
    print(f"trim_tdc = {trimmed.trim_tdc}")
    print(f"mean_decisions_tone = {sum(row[1] for row in rows) / len(rows):.3f}")
    bench.log("model_sndr: comparator noise is the .noise estimate of comparator_noise")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
