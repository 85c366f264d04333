"""Conversions on the real-number model"""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "sar_adc_model"


def convert(folder, parameters, inputs, trim_cmp, trim_tdc, seed=1, noise_seed=None, assist=True,
            name="conversions"):
    """Convert each input (differential volts at the pins) and return (code, decisions,
    first_sign, first_tdc) for each."""
    if not BINARY.exists():
        raise RuntimeError(f"no model image {BINARY}: run make model")
    folder = pathlib.Path(folder)
    source = folder / f"{name}_inputs.txt"
    sink = folder / f"{name}_results.txt"
    source.write_text("".join(f"{value:.9f}\n" for value in inputs))
    if sink.exists():
        sink.unlink()
    command = [str(BINARY), f"+parameters={parameters}", f"+inputs={source}", f"+results={sink}",
               f"+trim_cmp={trim_cmp & 0x3F}", f"+trim_tdc={trim_tdc}", f"+seed={seed}",
               f"+assist={1 if assist else 0}"]
    if noise_seed is not None:
        command.append(f"+noise_seed={noise_seed}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1200)
    if result.returncode != 0 or not sink.exists():
        raise RuntimeError(f"model run failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    rows = [tuple(int(word) for word in line.split()) for line in sink.read_text().splitlines() if line.strip()]
    if len(rows) != len(inputs) or any(len(row) != 4 for row in rows):
        raise RuntimeError(f"model gave {len(rows)} results for {len(inputs)} inputs")
    return rows


class ModelTester:
    """The trim procedure's tester on one model die.

    The procedure's inputs are top-plate volts, as on the core probe, so each is divided by the
    array's tracking gain to give the input at the pins. The model's noise is on, so a probe is a
    majority of many conversions: the first call for a point runs them all in one process.
    """

    noise_free = False

    def __init__(self, folder, parameters, tracking_gain, seed, votes):
        self.folder = pathlib.Path(folder)
        self.parameters = parameters
        self.gain = tracking_gain
        self.seed = seed
        self.votes = votes
        self.batches = 0
        self.pending = {}

    def decide(self, vin, trim_cmp, trim_tdc):
        query = (vin, trim_cmp, trim_tdc)
        if not self.pending.get(query):
            self.batches += 1
            rows = convert(self.folder, self.parameters, [vin / self.gain] * self.votes, trim_cmp,
                           trim_tdc, seed=self.seed, noise_seed=1000 * self.seed + self.batches,
                           name=f"die_{self.seed}")
            self.pending[query] = [(row[2], row[3]) for row in rows]
        return self.pending[query].pop()
