"""Block simulations that give the model its parameters"""

import json
import math
import os
import pathlib
import re
import subprocess

from benches import measure
from model import block_cache, core_sweep, fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# units whose bottom plates follow the input while tracking, as wired in adc_analog
TRACKING_UNITS = 90

# the comparator must decide before the capture edge, half a clock period after it starts
WINDOW_NS = 240.0


def figures(text):
    """Every 'name = number' line of a run's output."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def checked(name, returncode, output, needed):
    """The figures of a run's output, or an error when the run failed or a needed figure is missing."""
    problems = measure.run_log_problems(output)
    found = figures(output)
    missing = [item for item in needed if item not in found or not math.isfinite(found[item])]
    if returncode != 0 or problems or missing:
        raise RuntimeError(f"{name} failed: exit {returncode}; "
                           + "; ".join(problems[:3] + [f"missing {', '.join(missing)}"] * bool(missing)))
    return found


def reused(entry, name, needed):
    """The stored log, its figures and record, or None when any of them does not read back whole."""
    stored = entry.stored()
    if not stored:
        return None
    output, record = stored
    try:
        found = checked(name, 0, output, needed)
    except RuntimeError:
        return None
    if json.dumps(found, sort_keys=True) != json.dumps(record.get("figures"), sort_keys=True):
        return None
    return output, found, record


def run_deck(folder, name, header, netlist, body, needed, log=print):
    """One plain deck of the project at the run's corner, with the figures it must print.

    A deck whose key matches an earlier run's is not simulated again. Its stored log is copied
    into the run's folder and its figures are read from that log as from a fresh run.
    """
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = body.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]])
    text = text.replace("$ROOT", str(ROOT)) + "\n"
    (folder / f"{name}.sp").write_text(text)
    with block_cache.held(name, text, folder, log) as entry:
        # take a stored run of the same deck
        previous = reused(entry, name, needed)
        if previous:
            output, found, record = previous
            (folder / f"{name}.log").write_text(output)
            log(f"characterise: {name} reused {block_cache.shown(entry.folder)} "
                f"(simulated in {record['source']})")
            return found

        # simulate, then store the run for the others
        entry.forget()
        log(f"characterise: {name}")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=1800)
        output = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(output)
        found = checked(name, result.returncode, output, needed)
        entry.store(text, output, found, folder)
        return found


def unit_geometry():
    """Width and length of the array's unit capacitor, from its netlist."""
    text = (ROOT / "build" / "xschem" / "dac_array.spice").read_text()
    match = re.search(r"cap_cmim\s+w=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)", text)
    if not match:
        raise RuntimeError("no cap_cmim unit in build/xschem/dac_array.spice")
    return float(match.group(1)), float(match.group(2))


def kit_unit_sigma(width, length):
    """Relative sigma of one unit from the kit's cap_cmim matching: agauss(1, A, ...)/sqrt(area)."""
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_MODELS, "capacitors_mod_mismatch.lib")
    text = path.read_text()
    block = text[text.index(".subckt cap_cmim"):]
    match = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)", block)
    if not match or "sqrt(l*w*1e12)" not in block:
        raise RuntimeError(f"cap_cmim matching not found in {path}")
    return float(match.group(1)) / math.sqrt(width * length * 1e12)


def unit_capacitance(folder, header, netlist, log=print):
    """One unit's capacitance at the corner, in fF, from a small-signal run of the kit's device."""
    width, length = unit_geometry()
    body = "\n".join([
        "* unit capacitor",
        "vtop top 0 dc 0 ac 1",
        f"xunit top 0 cap_cmim w={width} l={length}",
        ".ac lin 1 1meg 1meg",
        ".control",
        "set num_threads=1",
        "run",
        "let unit_cap_ff = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e15",
        "print unit_cap_ff",
        ".endc",
        ".end",
    ])
    return run_deck(folder, "unit_capacitor", header, netlist, body, ["unit_cap_ff"], log)["unit_cap_ff"]


def block_deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def dac_scale(folder, header, netlist, log=print):
    needed = ["unit_step_mv", "tracking_gain", "top_plate_parasitic_pct", "top_cm_v"]
    needed += [f"weight_{k}_units" for k in range(10)]
    found = run_deck(folder, "dac_gain", header, netlist, block_deck("dac_gain"), needed, log)
    points = sorted(int(name.rsplit("_", 1)[1]) for name in found if name.startswith("pedestal_input_v_"))
    if len(points) < 2 or any(f"pedestal_mv_{k}" not in found for k in points):
        raise RuntimeError("dac_gain printed fewer than two pedestal points")
    found["pedestal"] = [(found[f"pedestal_input_v_{k}"], found[f"pedestal_mv_{k}"]) for k in points]
    return found


def comparator_noise(folder, header, netlist, log=print):
    return run_deck(folder, "comparator_noise", header, netlist, block_deck("comparator_noise"),
                    ["noise_mv"], log)


def core(folder, header, netlist, settings, trim_cmp, trim_tdc, plan, vdd, temp, volts_per_lsb,
         top_cm, log=print, label="", trims=None):
    """The core sweep at a supply and temperature, fitted in DAC LSB.

    The top plates sit at top_cm, the common mode that dac_gain finds after the sampling edge
    at the run's corner, as the converter's comparator sees it against the replica's taps.
    """
    decisions = core_sweep.decision_plan(trim_cmp, trim_tdc, plan)
    sweep = f"core_sweep_{vdd:g}v_{temp:g}c" + (f"_{label}" if label else "")
    readings = core_sweep.run(pathlib.Path(folder) / sweep, header, netlist,
                              decisions, vdd, temp, settings["vref"], top_cm, log)
    parameters = fit.core_parameters(readings, volts_per_lsb, settings["vref"] / 512, trim_cmp, trim_tdc,
                                     trims)
    parameters["readings"] = readings
    parameters["trim_cmp"] = trim_cmp
    parameters["trim_tdc"] = trim_tdc
    return parameters


def write_parameters(path, dac, noise_mv, unit_cap_ff, unit_sigma, core_fit, temp, noise_on=True):
    """The model's parameter file: one 'name value' line a parameter."""
    unit_step = dac["unit_step_mv"]
    lines = {
        "unit_step_mv": unit_step,
        "tracking_gain": dac["tracking_gain"],
        "unit_cap_ff": unit_cap_ff,
        # the whole top-plate capacitance from the unit's share of the reference step
        "top_cap_ff": unit_cap_ff * 1000.0 / unit_step * dac["vref"],
        "tracking_units": TRACKING_UNITS,
        "temp_c": temp,
        "unit_sigma": unit_sigma,
        "noise_mv": noise_mv,
        "noise_on": 1 if noise_on else 0,
        "offset_mv": core_fit["offset_lsb"] * unit_step,
        "trim_step_mv": core_fit["trim_step_lsb"] * unit_step,
        "offset_trim": core_fit["trim_cmp"],
        "replica_ns": core_fit["replica_ns"],
        "threshold_ns": core_fit["threshold_ns"],
        "tdc_step_ns": core_fit["tdc_step_ns"],
        "tdc_trim_ns": core_fit["tdc_trim_ns"],
        "threshold_trim": core_fit["trim_tdc"],
        "window_ns": WINDOW_NS,
    }
    for k in range(10):
        lines[f"weight_{k}"] = dac[f"weight_{k}_units"]
    for index, (volts, millivolts) in enumerate(dac["pedestal"]):
        lines[f"pedestal_input_v_{index}"] = volts
        lines[f"pedestal_mv_{index}"] = millivolts
    for index, overdrive in enumerate(fit.DELAY_GRID):
        lines[f"delay_lsb_{index}"] = overdrive
        lines[f"delay_positive_ns_{index}"] = core_fit["tables"][1][index]
        lines[f"delay_negative_ns_{index}"] = core_fit["tables"][0][index]
    pathlib.Path(path).write_text("".join(f"{name} {float(value):.9g}\n" for name, value in lines.items()))
    return path


def sampled(settings):
    """True when the run draws a mismatch sample, which then holds the arrays' own draw."""
    return "_mismatch" in pathlib.Path(settings["header"]).read_text()


def nominal_header(settings):
    """The run's header with the kit's nominal sections in place of its mismatch sections."""
    text = pathlib.Path(settings["header"]).read_text()
    lines = [re.sub(r"^(\.lib\s+\S+\s+\S+)_mismatch\s*$", r"\1", line) for line in text.splitlines()]
    path = pathlib.Path(settings["dir"]) / "header_nominal.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def blocks(settings, log=print):
    """dac_gain, comparator_noise and the unit capacitor at the run's corner.

    In a mismatch sample these run on the nominal devices: the whole sampling path found no
    operating point in most ss_cold samples, and the noise bench's decisions follow the
    sample's offset. The model then draws each unit capacitor itself from the kit's cap_cmim
    matching, with the sample's seed, and the comparator's and TDC's mismatch comes from the
    core sweep, which keeps the sample's devices.

    Because the nominal devices draw nothing, these runs are the same in every sample at a
    corner. The first run to reach a deck simulates it and the others take its log from
    build/model/blocks (model/block_cache.py).
    """
    folder, netlist = settings["dir"], settings["netlist"]
    header = nominal_header(settings) if sampled(settings) else settings["header"]
    dac = dac_scale(folder, header, netlist, log)
    dac["vref"] = settings["vref"]
    noise = comparator_noise(folder, header, netlist, log)
    unit_cap_ff = unit_capacitance(folder, header, netlist, log)
    width, length = unit_geometry()
    return dac, noise, unit_cap_ff, kit_unit_sigma(width, length)


def die_seed(settings):
    """The model's own seed: the mismatch sample's, as the header gives it, or 1 for the nominal die."""
    if not sampled(settings):
        return 1
    match = re.search(r"^\.option\s+seed=(\d+)", pathlib.Path(settings["header"]).read_text(), re.MULTILINE)
    if not match:
        raise RuntimeError("the mismatch sample's header gives no seed")
    return int(match.group(1))


def print_core(core_fit, unit_step_mv, vtop_lsb, label=""):
    """The comparator and TDC figures of a fit, in DAC LSB."""
    prefix = f"{label}_" if label else ""
    print(f"{prefix}octave_ns = {core_fit['octave_ns']:.4f}")
    print(f"{prefix}regeneration_tau_ns = {core_fit['octave_ns'] / math.log(2):.4f}")
    print(f"{prefix}offset_mv = {core_fit['offset_lsb'] * unit_step_mv:.4f}")
    print(f"{prefix}trim_step_mv = {core_fit['trim_step_lsb'] * unit_step_mv:.4f}")
    print(f"{prefix}replica_ns = {core_fit['replica_ns']:.4f}")
    print(f"{prefix}tdc_step_ns = {core_fit['tdc_step_ns']:.4f}")
    print(f"{prefix}tdc_trim_ns = {core_fit['tdc_trim_ns']:.5f}")
    print(f"{prefix}tdc_misread_codes = {core_fit['misread_held'] + core_fit['misread_trim']}")
    worst = 0.25
    for positive, sign in ((True, "positive"), (False, "negative")):
        levels = fit.thresholds_lsb(core_fit, positive)
        for stage, level in enumerate(levels, start=1):
            # Reading error in codes against the skip table's Vtop, positive when read small. T1
            # bounds no skip, since code 1 skips nothing, so it is printed but not counted.
            print(f"{prefix}threshold_{sign}_{stage}_lsb = {level:.4f}")
            if level <= 0:
                # the offset lies beyond this threshold, so one sign never reaches it
                print(f"{prefix}threshold_{sign}_{stage}: beyond the offset, no reading error")
                continue
            error = math.log2(level / vtop_lsb) + (stage - 1)
            if stage > 1 and abs(error - 0.25) > abs(worst - 0.25):
                worst = error
    print(f"{prefix}reading_error_worst_codes = {worst - 0.25:+.3f}")
