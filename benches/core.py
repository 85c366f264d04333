"""Comparator and TDC core as a tester"""

import multiprocessing
import os
import pathlib
import time
import tomllib

from model import block_cache
from trim import procedure
from trim.ngspice_session import SimulationError
from trim.simulation import SimulationConfig, SimulationTester

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_VDD = 1.2
TRIM_TEMP = 27.0


def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM_IN", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "vcm_in": float(os.environ["SIGNOFF_VCM_IN"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def spiceinit_commands():
    """The commands of the .spiceinit that signoff prepares, which libngspice does not read."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder or not (pathlib.Path(folder) / ".spiceinit").exists():
        raise SystemExit("no .spiceinit from signoff: SPICE_USERINIT_DIR is unset or empty")
    lines = (pathlib.Path(folder) / ".spiceinit").read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def core_tester(settings, log_name="core_probe.log", with_tdc=True):
    """One ngspice process on the core probe deck, moved to the trim condition.

    Without the TDC the deck holds the two comparators alone, which is all that a search on
    FIRST_SIGN needs, at less than half the CPU; it reads TDC code 0.
    """
    config = SimulationConfig(
        deck=str(ROOT / "benches" / ("core_probe.cir" if with_tdc else "comparator_probe.cir")),
        tran="tran 0.5n 75n",
        sample_time=74.5e-9,
        vdd=settings["vdd"],
        vcm=settings["vcm_in"],
        setup=spiceinit_commands(),
    )
    if not with_tdc:
        # The comparator deck clocks at 1 ns instead of 40 ns, so DEC is still read 34.5 ns
        # after the edge
        config.tran = "tran 0.5n 36n"
        config.sample_time = 35.5e-9
        config.tdc_trim_sources = []
        config.tdc_nodes = []
    log = open(settings["dir"] / log_name, "w")
    tester = SimulationTester(config, root=ROOT, log=log)
    tester.set_condition(TRIM_VDD, TRIM_TEMP)
    return tester


# the comparator trim step at 1.2 V and 27 C (comparator_trim at tt), which picks the nearer code
TRIM_STEP_VOLTS = 0.28e-3


# Probes run side by side in processes of their own. Every one after the first is a guess at
# what the search will ask next, so it never changes the codes that the search finds.
TRIM_WORKERS = 3

# the guessed outcomes of a probe: sign 0 with no TDC stage set, or sign 1 with all eight set
GUESSES = ((0, 0), (1, 8))


class Unanswered(Exception):
    """A probe that the search needs and that has not been run."""

    def __init__(self, query):
        super().__init__(query)
        self.query = query


class Readings:
    """A tester that answers from probes already run."""

    noise_free = True

    def __init__(self, readings):
        self.readings = readings

    def decide(self, vin, trim_cmp, trim_tdc):
        query = (vin, trim_cmp, trim_tdc)
        if query not in self.readings:
            raise Unanswered(query)
        return self.readings[query]


def search(readings, log=print):
    """The comparator and TDC trim searches, on probes already run."""
    prober = procedure._Prober(Readings(readings))
    trim_cmp = procedure.comparator_trim(prober, 0, log, step_volts=TRIM_STEP_VOLTS)
    trim_tdc = procedure.tdc_trim(prober, trim_cmp, log=log, refine=False)
    return trim_cmp, trim_tdc, prober.probes


def next_queries(readings, width):
    """The search's next probe, then the probes that either outcome of earlier ones would need."""
    queries = []
    branches = [{}]
    while branches and len(queries) < width:
        guess = branches.pop(0)
        try:
            search({**readings, **guess}, log=lambda text: None)
        except Unanswered as pending:
            if pending.query not in queries:
                queries.append(pending.query)
                branches += [{**guess, pending.query: outcome} for outcome in GUESSES]
        except ValueError:
            if not guess:
                raise
    return queries


# each worker process's own core tester, or the error that stopped it
worker_tester = None


def start_worker(settings, slots):
    # Keep a start-up error for the first probe to raise, because a pool restarts a worker
    # whose initializer fails, forever.
    global worker_tester
    try:
        worker_tester = core_tester(settings, log_name=f"core_probe_{slots.get()}.log")
    except (SimulationError, SystemExit, OSError) as error:
        worker_tester = SimulationError(f"core tester did not start: {error}")


def probe(query):
    if isinstance(worker_tester, Exception):
        raise worker_tester
    started = time.time()
    reading = worker_tester.decide(*query)
    worker_tester.session.log.flush()
    return query, reading, time.time() - started


def find_trim(settings, log=print, workers=TRIM_WORKERS):
    """Comparator and TDC trim codes at the trim condition, with up to workers probes at a time."""
    context = multiprocessing.get_context("fork")
    slots = context.Queue()
    for slot in range(workers):
        slots.put(slot)
    readings = {}
    rounds = 0
    pool = context.Pool(workers, start_worker, (settings, slots))
    try:
        while queries := next_queries(readings, workers):
            rounds += 1
            for query, reading, seconds in pool.imap_unordered(probe, queries):
                readings[query] = reading
                vin, trim_cmp, trim_tdc = query
                log(f"trim: probe {len(readings)}: {vin * 1e3:+.4f} mV, "
                    f"trim {trim_cmp}/{trim_tdc}: sign {reading[0]}, TDC {reading[1]} "
                    f"({seconds:.1f} s)")
    finally:
        pool.terminate()
        pool.join()

    # replay the search on the readings for its own messages
    trim_cmp, trim_tdc, probes = search(readings, log)
    log(f"trim: {probes} probes on the search's path, {len(readings)} run in {rounds} rounds")
    return trim_cmp, trim_tdc, probes


# what the trim search's result depends on besides the decks and models
TRIM_SOURCES = ("benches/core.py", "trim/procedure.py", "trim/simulation.py", "trim/ngspice_session.py")


def trim_key_text(settings):
    """The probe decks and models of the trim search, without the run's own supply and temperature.

    The search moves the die to 1.2 V and 27 C, so a run at another supply or temperature with the
    same models, passives and netlist finds the same codes (the corner runs and the runs at 1.32 V
    and -40 C gave the same probes, sign for sign and code for code). The header's .temp and supply
    parameter are left out of the key for that reason; everything else it includes counts.
    """
    header = pathlib.Path(settings["header"]).read_text().splitlines()
    kept = [line for line in header
            if not line.lstrip().lower().startswith((".temp", ".param vdd="))]
    folder = pathlib.Path(settings["dir"])
    (folder / "trim_header.spice").write_text("\n".join(kept) + "\n")
    lines = ["* trim search", ".include trim_header.spice", f".include {settings['netlist']}"]
    for name in ("core_probe.cir", "comparator_probe.cir"):
        for line in (ROOT / "benches" / name).read_text().splitlines():
            if "$SIGNOFF_HEADER" in line or "$SIGNOFF_NETLIST" in line:
                continue
            lines.append(line.replace("$ROOT", str(ROOT)))
    for name in TRIM_SOURCES:
        lines.append(f"source {name} {block_cache.digest((ROOT / name).read_bytes())}")
    lines.append(f"condition {TRIM_VDD} {TRIM_TEMP} vcm_in {settings['vcm_in']} vref {settings['vref']}")
    return "\n".join(lines) + "\n"


def trim_codes(settings, log=print, workers=TRIM_WORKERS):
    """Run the trim search in ngspice processes of its own and return both codes.

    The result is kept in build/model/blocks, keyed by trim_key_text, so the runs at a row's
    other supply and temperature take the codes that the corner's run of the same models found
    (or wait for its search) instead of searching again.
    """
    text = trim_key_text(settings)
    with block_cache.held("trim_search", text, settings["dir"], log) as entry:
        stored = entry.stored()
        figures = stored[1].get("figures") if stored else None
        if isinstance(figures, dict) and {"trim_cmp", "trim_tdc"} <= figures.keys():
            trim_cmp, trim_tdc = int(figures["trim_cmp"]), int(figures["trim_tdc"])
            log(f"trim: codes {trim_cmp}/{trim_tdc} of the search at {TRIM_VDD} V and {TRIM_TEMP:g} C "
                f"reused from {block_cache.shown(entry.folder)} (searched in {stored[1]['source']})")
        else:
            entry.forget()
            log(f"trim: search at {TRIM_VDD} V and {TRIM_TEMP:g} C on the core, "
                f"{workers} probe(s) at a time")
            lines = []

            def keep(line):
                lines.append(line)
                log(line)

            trim_cmp, trim_tdc, _ = find_trim(settings, keep, workers)
            entry.store(text, "\n".join(lines) + "\n", {"trim_cmp": trim_cmp, "trim_tdc": trim_tdc},
                        settings["dir"])
    print(f"trim_cmp = {trim_cmp}")
    print(f"trim_tdc = {trim_tdc}")
    return trim_cmp, trim_tdc


def shipped_codes(process):
    """The shipped trim pair of a process, for benches that hold the trim pins as test conditions."""
    table = tomllib.loads((ROOT / "trim" / "codes.toml").read_text())
    if process not in table:
        raise ValueError(f"no shipped trim codes for process {process}")
    entry = table[process]
    trim_cmp, trim_tdc = int(entry["trim_cmp"]), int(entry["trim_tdc"])
    print(f"trim: shipped codes {trim_cmp}/{trim_tdc} for process {process} ({entry['found_by']})")
    return trim_cmp, trim_tdc
