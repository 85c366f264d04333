"""One typical conversion set outside the sign-off run"""

import os
import pathlib
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["sample_switch", "dac_array", "dac_switch", "vcm_divider", "comparator", "tdc", "clock_gate"]
DRAWN = {"comparator", "tdc"}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_LIBS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt")}


def corner_settings(name):
    """The corner's supply, temperature and parameters from the limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "adc.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name} in signoff/adc.limits.toml")


def prepare(folder, name):
    """Models, leaf netlists and the kit's OSDI loads for one corner, as a deck includes them."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    corner = corner_settings(name)
    mos, res, cap, hbt, dio = CORNER_LIBS[name]
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* {name}",
              f".lib {pdk_root}/{MODELS}/cornerMOSlv.lib {mos}",
              f".lib {pdk_root}/{MODELS}/cornerMOShv.lib {mos}",
              f".lib {pdk_root}/{MODELS}/cornerRES.lib {res}",
              f".lib {pdk_root}/{MODELS}/cornerCAP.lib {cap}",
              f".lib {pdk_root}/{MODELS}/cornerHBT.lib {hbt}",
              f".lib {pdk_root}/{MODELS}/cornerDIO.lib {dio}",
              ".option method=gear reltol=1e-4",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    header += [f".param {key}={value}" for key, value in corner["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    # take the drawn leaves from their extraction, as the sign-off benches do
    netlists = []
    for leaf in LEAVES:
        if leaf in DRAWN:
            path = ROOT / "build" / "pex" / f"{leaf}.spice"
        else:
            path = ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run make all")
        netlists.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(netlists))

    init = folder / "spice"
    init.mkdir(exist_ok=True)
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{kit}/{model}.osdi'"
                                     for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return corner, init


def main():
    folder = ROOT / "build" / "sim" / "tt"
    corner, init = prepare(folder, "tt")
    os.environ.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_VREF": str(corner["params"]["vref"]),
        "SIGNOFF_VCM_IN": str(corner["params"]["vcm_in"]),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_PROCESS": corner["process"],
        "SPICE_USERINIT_DIR": str(init),
    })
    from benches import adc_dc, core

    # SIM_JOBS caps the ngspice processes that run at a time on a shared machine
    jobs = int(os.environ.get("SIM_JOBS", "0")) or None
    started = time.time()
    status = adc_dc.main(jobs, trim_workers=core.TRIM_WORKERS, separate=True)
    print(f"sim: {'done' if status == 0 else 'failed'} in {time.time() - started:.0f} s; "
          f"decks and logs in {folder}")
    return status


if __name__ == "__main__":
    sys.exit(main())
