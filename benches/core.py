"""Comparator and TDC core as a tester"""

import os
import pathlib
import time
import tomllib

from trim import procedure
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
        config.tdc_trim_sources = []
        config.tdc_nodes = []
    log = open(settings["dir"] / log_name, "w")
    tester = SimulationTester(config, root=ROOT, log=log)
    tester.set_condition(TRIM_VDD, TRIM_TEMP)
    return tester


# the comparator trim step at 1.2 V and 27 C (comparator_trim at tt), which picks the nearer code
TRIM_STEP_VOLTS = 0.28e-3


class ProbeLog:
    """A tester that reports each probe as it is made."""

    def __init__(self, tester, log):
        self.tester = tester
        self.log = log
        self.noise_free = getattr(tester, "noise_free", False)
        self.count = 0

    def decide(self, vin, trim_cmp, trim_tdc):
        started = time.time()
        sign, code = self.tester.decide(vin, trim_cmp, trim_tdc)
        self.count += 1
        self.log(f"trim: probe {self.count}: {vin * 1e3:+.4f} mV, trim {trim_cmp}/{trim_tdc}: "
                 f"sign {sign}, TDC {code} ({time.time() - started:.1f} s)")
        return sign, code

    def set_condition(self, vdd, temp):
        self.tester.set_condition(vdd, temp)


def find_trim(tester, log=print):
    """Comparator and TDC trim codes at the trim condition, with the fewest probes."""
    prober = procedure._Prober(ProbeLog(tester, log))
    trim_cmp = procedure.comparator_trim(prober, 0, log, step_volts=TRIM_STEP_VOLTS)
    trim_tdc = procedure.tdc_trim(prober, trim_cmp, log=log, refine=False)
    log(f"trim: {prober.probes} probes")
    return trim_cmp, trim_tdc, prober


def trim_codes(settings, log=print):
    """Run the trim search in its own ngspice process and return both codes."""
    log(f"trim: search at {TRIM_VDD} V and {TRIM_TEMP:g} C on the core")
    tester = core_tester(settings)
    trim_cmp, trim_tdc, _ = find_trim(tester, log)
    tester.session.close()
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
