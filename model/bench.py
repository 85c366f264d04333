"""Steps shared by the model benches"""

import sys

from benches import core
from model import characterise, run
from trim import procedure

VREF_VTOP = 1.0 / 16

# the majority of decisions a probe, as on a tester
VOTES = procedure.DEFAULT_VOTES


def log(text):
    print(text, flush=True)


def vtop_lsb(unit_step_mv, vref):
    """The replica's overdrive in DAC LSB at the top plates."""
    return VREF_VTOP * vref * 1e3 / unit_step_mv


def characterised(settings, trim_cmp, trim_tdc, plan, noise_on=True, blocks=None, condition=None,
                  name="model_parameters.txt", draw=True, label="", trims=None):
    """Block simulations at the run's corner, or the core's at another supply and temperature,
    and the parameter file made from them. Without draw the model keeps the simulated weights
    and draws no capacitor mismatch of its own."""
    dac, noise, unit_cap_ff, unit_sigma = blocks or characterise.blocks(settings, log)
    if not draw:
        unit_sigma = 0.0
    vdd, temp = condition or (settings["vdd"], settings["temp"])
    volts_per_lsb = dac["unit_step_mv"] * 1e-3
    core_fit = characterise.core(settings["dir"], settings["header"], settings["netlist"], settings,
                                 trim_cmp, trim_tdc, plan, vdd, temp, volts_per_lsb, dac["top_cm_v"],
                                 log, label, trims)
    path = characterise.write_parameters(settings["dir"] / name, dac, noise["noise_mv"], unit_cap_ff,
                                         unit_sigma, core_fit, temp, noise_on)
    return path, (dac, noise, unit_cap_ff, unit_sigma), core_fit


def print_blocks(blocks):
    dac, noise, unit_cap_ff, unit_sigma = blocks
    print(f"unit_step_mv = {dac['unit_step_mv']:.5f}")
    print(f"tracking_gain = {dac['tracking_gain']:.5f}")
    print(f"top_plate_parasitic_pct = {dac['top_plate_parasitic_pct']:.3f}")
    print(f"top_cm_v = {dac['top_cm_v']:.5f}")
    print(f"comparator_noise_mv = {noise['noise_mv']:.4f}")
    print(f"unit_cap_ff = {unit_cap_ff:.4f}")
    print(f"unit_sigma_pct = {unit_sigma * 100:.4f}")


def trim_die(settings, parameters, tracking_gain, seed, quiet=False):
    """The trim procedure on one model die, with the model's noise on."""
    tester = run.ModelTester(settings["dir"], parameters, tracking_gain, seed, VOTES)
    result = procedure.trim_all(tester, VOTES, log=(lambda text: None) if quiet else log)
    return result


def trimmed_die(settings, name, refit=True):
    """The blocks and a short core sweep at the shipped codes, then this die trimmed on the model
    at its own corner with the sample's seed, since these rows do not hold the trim.

    With refit, the model that converts is fitted again from a sweep at the die's own codes, so
    that its TDC thresholds are read there and not carried over from the shipped codes by a trim
    delay and a Vernier step that a few integer codes bound only loosely (model_linearity and
    model_tdc_check). Without it the die converts on the short sweep's fit (model_sndr, whose
    runs at ss_cold and ff_hot would otherwise add 20 sweeps to the CI that no other run shares;
    design notes, Model dies).
    """
    shipped = core.shipped_codes(settings["process"])
    trim_parameters, blocks, trim_fit = characterised(settings, *shipped, plan="short",
                                                      name="model_parameters_shipped.txt")
    print_blocks(blocks)
    seed = characterise.die_seed(settings)
    trimmed = trim_die(settings, trim_parameters, blocks[0]["tracking_gain"], seed=seed, quiet=True)
    log(f"{name}: die trimmed to {trimmed.trim_cmp}/{trimmed.trim_tdc}")
    if not refit:
        return trim_parameters, blocks, seed, trimmed
    parameters, _, _ = characterised(settings, trimmed.trim_cmp, trimmed.trim_tdc, plan="die", blocks=blocks,
                                     label="die", trims=(trim_fit["trim_step_lsb"], trim_fit["tdc_trim_ns"]))
    return parameters, blocks, seed, trimmed


def fail(name, error):
    print(f"{name} failed: {error}", file=sys.stderr)
    return 1
