"""Whole converter at DC inputs, converted in chains as in continuous operation"""

import itertools
import math
import multiprocessing
import pathlib
import sys
import tomllib

from benches import converter, core, measure
from model import bench as model_bench, run as model_run
from trim import procedure
from trim.ngspice_session import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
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


def corner_condition(name):
    """The supply and temperature of a locked corner, from the specification's limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "adc.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return float(entry["vdd"]), float(entry["temp"])
    raise ValueError(f"no corner {name} in signoff/adc.limits.toml")


def row_conditions():
    """Each {vdd, temp} at which a row of signoff/adc.toml reads this bench away from its corners."""
    config = tomllib.loads((ROOT / "signoff" / "adc.toml").read_text())
    found = []
    for row in config.get("spec", []):
        at = row.get("at")
        if not at or not str(row.get("figure", "")).startswith("adc_dc."):
            continue
        unknown = set(at) - {"vdd", "temp"}
        if unknown:
            raise ValueError(f"row {row.get('name')} sets {', '.join(sorted(unknown))}, which adc_dc "
                             "does not move")
        names = [name for name in ("vdd", "temp") if name in at]
        values = [[float(value) for value in (at[name] if isinstance(at[name], list) else [at[name]])]
                  for name in names]
        for combination in itertools.product(*values):
            found.append(dict(zip(names, combination)))
    return found


def header_at(header, vdd, temp):
    """The corner's header at another supply and temperature: the lines that signoff changes for a
    row's conditions, .temp and the vdd parameter (and its first comment, which no key reads)."""
    lines = []
    for line in header.splitlines():
        if line.lstrip().lower().startswith(".temp"):
            line = f".temp {temp:g}"
        elif line.lstrip().lower().startswith(".param vdd="):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def chain_inputs(settings, separate=False):
    """The inputs in volts and the chains of a run at these settings."""
    inputs = [value * LSB * settings["vref"] for value in INPUTS_LSB]
    chains = CHAINS
    if separate:
        chains = [[index] for index in range(len(inputs))]
    elif (settings["process"] == "tt" and settings["vdd"] == core.TRIM_VDD
          and settings["temp"] == core.TRIM_TEMP):
        inputs += INPUTS_TT_V
        chains = CHAINS + CHAINS_TT
    return inputs, chains


def convert(settings, trim_cmp, trim_tdc, log, jobs=None, separate=False):
    """The run's conversions, shared through build/model/blocks with any run that converts the
    same decks (a corner's run that started them early for a row's other conditions)."""
    inputs, chains = chain_inputs(settings, separate)
    return inputs, chains, converter.run(
        settings["dir"], settings["header"], settings["netlist"], inputs,
        trim_cmp, trim_tdc, settings["vdd"], settings["vref"], settings["vcm_in"],
        internal=True, log=log, jobs=jobs, shared=True,
        chains=[[inputs[index] for index in chain] for chain in chains])


def start_early(settings, trim_cmp, trim_tdc, log):
    """Start the conversions of the rows' other conditions for this corner's models, each set in a
    process of its own beside this run's conversions.

    signoff queues the runs at a row's other conditions after every run of the specification's
    rows, so they would start last and end the whole run. Started here, their decks are simulated
    while this corner converts, and those runs read them back from build/model/blocks (or wait
    for them). The trim is the one that this run found, which the trim search at 1.2 V and 27 C
    gives at any supply and temperature of the same models.
    """
    context = multiprocessing.get_context("fork")
    started = []
    header = pathlib.Path(settings["header"]).read_text()
    for condition in row_conditions():
        vdd = condition.get("vdd", settings["vdd"])
        temp = condition.get("temp", settings["temp"])
        if (vdd, temp) == (settings["vdd"], settings["temp"]):
            continue
        folder = settings["dir"] / f"early_vdd_{vdd:g}_temp_{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header_at(header, vdd, temp))
        other = dict(settings, vdd=vdd, temp=temp, dir=folder, header=str(folder / "header.spice"))
        process = context.Process(target=_convert_early, args=(other, trim_cmp, trim_tdc))
        process.start()
        log(f"adc_dc: conversions at {vdd:g} V and {temp:g} C started early in {folder.name}")
        started.append((process, folder))
    return started


def _convert_early(settings, trim_cmp, trim_tdc):
    with open(settings["dir"] / "early.log", "w") as output:
        def log(text):
            output.write(text + "\n")
            output.flush()
        try:
            convert(settings, trim_cmp, trim_tdc, log)
        except (RuntimeError, ValueError, OSError) as error:
            log(f"adc_dc: early conversions failed: {error}")
            sys.exit(1)
    sys.exit(0)


def end_early(started, log):
    """Wait for the early conversions. A failure there is not this run's: the run at those
    conditions simulates what was not stored and reports its own failure."""
    for process, folder in started:
        process.join()
        if process.exitcode != 0:
            log(f"adc_dc: early conversions in {folder.name} ended with {process.exitcode} "
                f"(see {folder.name}/early.log); the run at those conditions simulates what they did not store")
        else:
            log(f"adc_dc: early conversions in {folder.name} ended")


def main(jobs=None, trim_workers=1, separate=False):
    """With separate, the five inputs alone, each from reset in a process of its own."""
    settings = core.corner()
    print(f"adc_dc: corner {settings['name']}", flush=True)
    # away from the corner's own supply and temperature only code_error_cold_high_supply reads
    # this bench, so the model is not characterised there
    at_corner = (settings["vdd"], settings["temp"]) == corner_condition(settings["name"])
    vtop = settings["vref"] / 16

    def log(text):
        print(text, flush=True)

    early = []
    try:
        # Trim at 1.2 V and 27 C on the core, by default one probe at a time. Guessed probes run
        # side by side take a third more CPU for about a minute less wall time.
        trim_cmp, trim_tdc = core.trim_codes(settings, log=log, workers=trim_workers)
        if at_corner and not separate:
            early = start_early(settings, trim_cmp, trim_tdc, log)

        # convert at the corner with the trim held
        inputs, chains, (conversions, tables, cpu) = convert(settings, trim_cmp, trim_tdc, log, jobs,
                                                             separate)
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
        model_rows = None
        if at_corner:
            parameters, _, _ = model_bench.characterised(settings, trim_cmp, trim_tdc, plan="short",
                                                         noise_on=False, draw=False)
            model_rows = model_run.convert(settings["dir"], parameters, inputs, trim_cmp, trim_tdc)
        else:
            log("adc_dc: no model away from the corner's own supply and temperature, where no row reads it")
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"adc_dc failed: {error}", file=sys.stderr)
        return 1
    finally:
        end_early(early, log)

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

    if model_rows is None:
        return 0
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
