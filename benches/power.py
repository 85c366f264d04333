"""Converter power at typical: analog from transistors, controller from OpenSTA"""

import os
import pathlib
import re
import subprocess
import sys

from benches import converter, core, measure
from trim.ngspice_session import SimulationError

ROOT = converter.ROOT
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# each conversion starts from reset in its own process, from the settled operating point
INPUTS_V = [0.2031, -0.6172]


def average_power(columns, source, volts, start, stop):
    """Mean power delivered by a supply over a window, from its branch current."""
    times = columns["time"]
    currents = columns[source]
    energy = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        energy += -0.5 * (currents[index - 1] + currents[index]) * volts * (high - low)
    return energy / (stop - start)


def record_activity(tables, conversions, vdd, path):
    """Each capture edge's DEC and T, and each result, as the replay bench reads them."""
    release = converter.FIRST_FRAME * 0.75
    lines = []
    for columns, item in zip(tables, conversions):
        edges = [edge for edge in converter.rising_edges(columns, "clk", vdd / 2) if edge > release]
        for edge in edges[:converter.CYCLES]:
            before = edge - 1e-9
            dec = measure.logic_level(converter.value_at(columns, "xdut.dec", before), vdd)
            thermometer = 0
            for stage in range(1, 9):
                level = converter.value_at(columns, f"xdut.t{stage}", before)
                thermometer |= measure.logic_level(level, vdd) << (stage - 1)
            lines.append(f"C {dec} {thermometer:02x}")
            if abs(edge - item["time"]) < converter.CLOCK_PERIOD / 4:
                lines.append(f"R {item['code']:03x} {item['decisions']:x}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def controller_power(workdir, record, count):
    """Replay the recorded run on the routed controller and read OpenSTA's power."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = ROOT / "build" / "flow" / "sar_ctrl.v"
    parasitics = ROOT / "build" / "flow" / "sar_ctrl.spef"
    for path in (netlist, parasitics):
        if not path.exists():
            raise RuntimeError(f"{path} is missing: run make all")
    image = workdir / "activity_gl.vvp"
    vcd = workdir / "sar_ctrl_activity.vcd"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    f"{pdk_root}/{CELLS}/sg13g2_udp.v", f"{pdk_root}/{CELLS}/sg13g2_stdcell.v",
                    str(netlist), str(ROOT / "tests" / "logic" / "logic_activity.sv")],
                   check=True, capture_output=True)
    replay = subprocess.run(["vvp", "-n", str(image), f"+replay={record}", f"+vcd={vcd}",
                             f"+conversions={count}"],
                            capture_output=True, text=True, timeout=600)
    print(replay.stdout.strip())
    if not re.search(r"^\d+ passed, 0 failed$", replay.stdout, re.MULTILINE):
        raise RuntimeError("the gate-level replay does not match the transistor run")
    environment = dict(os.environ, SAR_CTRL_NETLIST=str(netlist), SAR_CTRL_SPEF=str(parasitics),
                       SAR_CTRL_VCD=str(vcd))
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")],
                         capture_output=True, text=True, cwd=ROOT, env=environment, timeout=600)
    (workdir / "sta.log").write_text(sta.stdout + sta.stderr)
    match = re.search(r"^ctrl_power_uw = ([0-9.eE+-]+)$", sta.stdout, re.MULTILINE)
    if sta.returncode != 0 or not match:
        raise RuntimeError("OpenSTA gave no power figure")
    return float(match.group(1))


def main():
    settings = core.corner()
    workdir = settings["dir"]
    print(f"power: corner {settings['name']}")

    try:
        # hold the shipped trim pins; power hardly depends on them. The supply current is
        # integrated over the idle edges too, so the runs keep trtol 1 and a 10 ns step.
        trim_cmp, trim_tdc = core.shipped_codes(settings["process"])
        conversions, tables, _ = converter.run(
            workdir, settings["header"], settings["netlist"], INPUTS_V,
            trim_cmp, trim_tdc, settings["vdd"], settings["vref"],
            settings["vcm_in"], internal=True, separate=True, whole_frames=True,
            trtol=None, max_step=10e-9)

        # average each run over one whole frame from the release of reset
        start = converter.FIRST_FRAME * 0.75
        stop = start + converter.FRAME
        supply = sum(average_power(columns, "i(vdd)", settings["vdd"], start, stop)
                     for columns in tables) / len(tables)
        reference = sum(average_power(columns, "i(vref)", settings["vref"], start, stop)
                        for columns in tables) / len(tables)

        record = workdir / "conversion_set.txt"
        record_activity(tables, conversions, settings["vdd"], record)
        logic = controller_power(workdir, record, len(conversions))
    except (SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1

    for item in conversions:
        print(f"power: code {item['code']}, {item['decisions']} decisions")
    print(f"analog_supply_uw = {supply * 1e6:.3f}")
    print(f"reference_uw = {reference * 1e6:.3f}")
    print(f"controller_uw = {logic:.3f}")
    print(f"total_uw = {(supply + reference) * 1e6 + logic:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
