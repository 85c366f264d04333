"""Comparator and TDC core: one swept transient, and the model's parameters from it"""

import json
import pathlib
import subprocess

import numpy as np

from benches import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The sweep runs as the converter does: a 2 MHz clock, frames of 20 cycles whose first 3 cycles
# sample (comparators in reset) and whose next cycles each make one decision, the top plates
# floating on the two arrays through each decision, and VRP, VRN, VTP, VTN and VCM from the
# divider, so the replica's kick and the taps' recovery between decisions are the converter's.
CYCLE = 500e-9
HALF = 250e-9
FRAME_CYCLES = 20
SAMPLE_CYCLES = 3
# decisions a frame, about a conversion's mean; within a frame they run from the largest
# residue to the smallest, as a conversion's do
FRAME_DECISIONS = 7
# the taps and VCM are held at their levels until the reference has come up, then released
FIRST = 200e-9
# the input is put on the top plates through a switch that opens before CK_CMP rises
SET_OPEN = 230e-9

# Magnitudes in LSB of VREF/512 at the top plates, on a grid off the octaves so that the
# decisions fall at different phases of the TDC's steps
FULL_MAGNITUDES = [0.25 * 2 ** (k * 0.75) for k in range(16)]
SHORT_MAGNITUDES = [0.35, 2.0, 11.3, 64.0]


def decision_plan(trim_cmp, trim_tdc, full=True):
    """(input in LSB, comparator trim, TDC trim) for each decision of the sweep.

    Both signs at the held codes give the delay table and the TDC thresholds, a few decisions
    at a TDC code eight away give its trim delay, and a few at a comparator code sixteen away
    give the comparator's trim step.
    """
    magnitudes = FULL_MAGNITUDES if full else SHORT_MAGNITUDES
    other_tdc = trim_tdc - 8 if trim_tdc >= 8 else trim_tdc + 8
    other_cmp = trim_cmp - 16 if trim_cmp >= 0 else trim_cmp + 16
    plan = []
    for magnitude in magnitudes:
        plan += [(magnitude, trim_cmp, trim_tdc), (-magnitude, trim_cmp, trim_tdc)]
    for magnitude in ([1.4, 5.7, 22.6] if full else [4.0]):
        plan += [(magnitude, trim_cmp, other_tdc), (-magnitude, trim_cmp, other_tdc)]
    for magnitude in ([2.0, 8.0] if full else [4.0]):
        plan += [(magnitude, other_cmp, trim_tdc), (-magnitude, other_cmp, trim_tdc)]
    return plan


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.8g}" for time, value in points)


def schedule(plan):
    """Order of the decisions and the start of each one's clock cycle.

    Returns (order, starts): order[k] is the plan index of the k-th decision in time and
    starts[k] the start of its cycle, whose second half is the evaluation. Each frame takes
    FRAME_DECISIONS decisions spread over the plan's magnitudes, largest first.
    """
    by_size = sorted(range(len(plan)), key=lambda index: -abs(plan[index][0]))
    frames = max(1, -(-len(plan) // FRAME_DECISIONS))
    groups = [by_size[frame::frames] for frame in range(frames)]
    order, starts = [], []
    for frame, group in enumerate(groups):
        for slot, index in enumerate(group):
            order.append(index)
            starts.append(FIRST + (frame * FRAME_CYCLES + SAMPLE_CYCLES + slot) * CYCLE)
    return order, starts


def _stepped(values, starts, start_value):
    """PWL points that change to each value 10 ns into its decision's cycle."""
    points = [(0.0, start_value)]
    for value, start in zip(values, starts):
        change = start + 10e-9
        points += [(change, points[-1][1]), (change + 1e-9, value)]
    return points


def _windows(starts, opening, closing, level):
    """PWL points at level from opening to closing within each listed cycle, 0 elsewhere."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start + opening, 0.0), (start + opening + 1e-9, level),
                   (start + closing, level), (start + closing + 1e-9, 0.0)]
    return points


def deck_text(header, netlist, plan, vdd, temp, vref, vcm_in):
    """The sweep deck at one supply and temperature."""
    lsb = vref / 512
    order, starts = schedule(plan)
    stop = starts[-1] + CYCLE + 10e-9
    timed = [plan[index] for index in order]
    inputs = [value * lsb for value, _, _ in timed]
    # CMP_EN is high through each frame's decision cycles; it changes 2 ns after CLK rises, as
    # the controller's output does
    frames = {}
    for start in starts:
        frame = int(round((start - FIRST) / CYCLE)) // FRAME_CYCLES
        frames.setdefault(frame, []).append(start)
    enable = [(0.0, 0.0)]
    for cycle_starts in frames.values():
        enable += [(cycle_starts[0] + 2e-9, 0.0), (cycle_starts[0] + 3e-9, vdd),
                   (cycle_starts[-1] + CYCLE + 2e-9, vdd), (cycle_starts[-1] + CYCLE + 3e-9, 0.0)]
    # the input switch opens before each decision's CK_CMP edge and closes 5 ns into the next
    # cycle, after the comparators' reset, so the top plates float through each decision
    closed = [(0.0, 1.0)]
    for start in starts:
        closed += [(start + SET_OPEN, 1.0), (start + SET_OPEN + 1e-9, 0.0),
                   (start + CYCLE + 5e-9, 0.0), (start + CYCLE + 6e-9, 1.0)]
    taps = {"vcm": vref / 2, "vrp": 0.6 * vref + vref / 32, "vrn": 0.6 * vref - vref / 32,
            "vtp": 0.6 * vref + vref / 80, "vtn": 0.6 * vref - vref / 80}
    lines = [
        "* comparator and TDC core sweep in the converter's surroundings",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'adc_core.spice'}",
        f".include {ROOT / 'spice' / 'cm_units.spice'}",
        "",
        "* supply and reference ramped from 0 V: the core has no DC solution at -40 C",
        f"vdd vdd 0 pwl(0 0 1n {vdd})",
        "vss vss 0 0",
        f"vref vref_source 0 pwl(0 0 1n {vref})",
        "rref vref_source vref 2",
        "xref vref vcm vrp vrn vtp vtn vss vcm_divider",
        "",
        "* the divider's outputs held at their levels while the reference comes up, since the",
        "* ladder and its capacitors take microseconds from 0 V",
        ".model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        f"vhold hold 0 pwl(0 1 {FIRST - 10e-9:.6g} 1 {FIRST - 9e-9:.6g} 0)",
    ]
    for name, level in taps.items():
        lines += [f"v{name}_level {name}_level 0 pwl(0 0 1n {level:.6f})",
                  f"s{name} {name}_level {name} hold 0 bench_switch"]
    lines += [
        "",
        "* CLK at 2 MHz through a bench buffer and the clock gate, which makes CK_CMP and TDC_CLR",
        ".subckt bench_inverter a y vdd vss",
        "xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u",
        "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u",
        ".ends",
        f"vclk clk_n 0 pulse({vdd} 0 {FIRST:.6g} 100p 100p {HALF - 0.1e-9:.6g} {CYCLE:.6g})",
        "xbclk clk_n clk vdd vss bench_inverter",
        f"ven en_n 0 pwl({_pwl([(time, vdd - value) for time, value in enable])})",
        "xben en_n cmp_en vdd vss bench_inverter",
        "vse se_source 0 0",
        "rse se_source sample_en 1k",
        "cse sample_en 0 20f",
        "xcg clk sample_en cmp_en ck_cmp track track_bot track_bot_b tdc_clr vdd vss clock_gate",
        "ctrack track 0 100f",
        "ctrack_bot track_bot 0 140f",
        "",
        "* top plates: the two arrays with their bottom plates on VCM and the common-mode units",
        "xarp inp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array",
        "xarn inn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array",
        "xcm inp inn track_bot track_bot_b vref vcm vdd vss cm_units",
        "",
        "* residue put on the top plates through a switch that opens before the decision",
        f"vinp inp_source 0 pwl({_pwl(_stepped([vcm_in + v / 2 for v in inputs], starts, vcm_in))})",
        f"vinn inn_source 0 pwl({_pwl(_stepped([vcm_in - v / 2 for v in inputs], starts, vcm_in))})",
        f"vset set 0 pwl({_pwl(closed)})",
        "sinp inp_source inp set 0 bench_switch",
        "sinn inn_source inn set 0 bench_switch",
        "",
        "* trim pins, each bit stepped with the plan",
    ]
    for bit in range(6):
        levels = [vdd if (trim_cmp & 0x3F) >> bit & 1 else 0.0 for _, trim_cmp, _ in timed]
        lines += [f"vtc{bit} tc{bit}_source 0 pwl({_pwl(_stepped(levels, starts, levels[0]))})",
                  f"rtc{bit} tc{bit}_source tc{bit} 1k", f"ctc{bit} tc{bit} 0 20f"]
    for bit in range(4):
        levels = [vdd if trim_tdc >> bit & 1 else 0.0 for _, _, trim_tdc in timed]
        lines += [f"vtt{bit} tt{bit}_source 0 pwl({_pwl(_stepped(levels, starts, levels[0]))})",
                  f"rtt{bit} tt{bit}_source tt{bit} 1k", f"ctt{bit} tt{bit} 0 20f"]
    lines += [
        "",
        "xcore inp inn ck_cmp tdc_clr tc0 tc1 tc2 tc3 tc4 tc5 tt0 tt1 tt2 tt3 vrp vrn vtp vtn dec",
        "+ t1 t2 t3 t4 t5 t6 t7 t8 vdd vss adc_core",
        "",
        "* controller inputs on DEC and T",
        "cdec dec 0 10f",
        *[f"ct{k} t{k} 0 10f" for k in range(1, 9)],
        f".ic v(inp)={vcm_in} v(inn)={vcm_in}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"option temp={temp}",
        # gear at reltol 1e-3 and a 50 ns largest step, as the converter decks run; trapezoidal
        # integration stopped on a timestep too small in a TDC latch at tt, and with it the TDC
        # code of a decision near a threshold changed with the largest step
        "option reltol=1e-3 method=gear",
        "save v(ck_cmp) v(xcore.stop) v(xcore.start) v(dec) v(vrp) v(vrn) v(vcm) "
        + " ".join(f"v(t{k})" for k in range(1, 9)),
        f"tran 0.5n {stop:.6g} 0 50n uic",
        "rusage totiter",
        "wrdata sweep.txt v(ck_cmp) v(xcore.stop) v(xcore.start) v(dec) "
        + " ".join(f"v(t{k})" for k in range(1, 9)) + " v(vrp) v(vrn) v(vcm)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, plan, vdd, temp, vref, vcm_in, log=print):
    """Simulate the sweep and read each decision: delays from CK_CMP, DEC and TDC code."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck_text(header, netlist, plan, vdd, temp, vref, vcm_in))
    table = folder / "sweep.txt"
    if table.exists():
        table.unlink()
    log(f"core sweep: {len(plan)} decisions at {vdd} V and {temp} C in {folder.name}")
    with open(folder / "sweep.log", "w") as output:
        process = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=output,
                                 stderr=subprocess.STDOUT)
    problems = measure.run_log_problems((folder / "sweep.log").read_text(errors="replace"))
    if process.returncode != 0 or not table.exists() or problems:
        raise RuntimeError(f"core sweep failed in {folder}: exit {process.returncode}; "
                           + "; ".join(problems[:3]))
    readings = read(table, plan, vdd, vref)
    with open(folder / "readings.json", "w") as handle:
        json.dump({"vdd": vdd, "temp": temp, "readings": readings}, handle, indent=1)
    return readings


def _crossing(times, values, level, start, stop):
    """First upward crossing of a level between two times, or None."""
    window = np.nonzero((times >= start) & (times <= stop))[0]
    for index in window[:-1]:
        if values[index] < level <= values[index + 1]:
            return times[index] + (level - values[index]) * (
                times[index + 1] - times[index]) / (values[index + 1] - values[index])
    return None


def read(table, plan, vdd, vref):
    """One reading a decision: input, trims, main and replica delay in ns, DEC and TDC code."""
    with open(table) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise RuntimeError(f"{table} is garbled")
    column = {name: data[:, index] for index, name in enumerate(names)}
    times = column["time"]
    half = vdd / 2
    order, starts = schedule(plan)
    position = {index: slot for slot, index in enumerate(order)}
    readings = []
    for index, (value, trim_cmp, trim_tdc) in enumerate(plan):
        start = starts[position[index]] + HALF
        clock = _crossing(times, column["v(ck_cmp)"], half, start - 1e-9, start + 3e-9)
        if clock is None:
            raise RuntimeError(f"no CK_CMP edge for decision {index}")
        end = start + CYCLE - HALF - 1e-9
        main = _crossing(times, column["v(xcore.stop)"], half, clock, end)
        replica = _crossing(times, column["v(xcore.start)"], half, clock, end)
        if replica is None:
            raise RuntimeError(f"the replica did not decide in decision {index}")
        sample = min(np.searchsorted(times, end), len(times) - 1)
        code = 0
        for stage in range(1, 9):
            if column[f"v(t{stage})"][sample] < half:
                break
            code += 1
        reading = {
            "input_lsb": value, "trim_cmp": trim_cmp, "trim_tdc": trim_tdc,
            "main_ns": None if main is None else float((main - clock) * 1e9),
            "replica_ns": float((replica - clock) * 1e9),
            "dec": int(column["v(dec)"][sample] > half), "code": code,
        }
        if "v(vrp)" in column:
            # the replica's taps just before the decision, for the record
            before = max(np.searchsorted(times, clock - 2e-9) - 1, 0)
            reading["vrp_vrn_mv"] = float((column["v(vrp)"][before] - column["v(vrn)"][before]) * 1e3)
            reading["taps_cm_v"] = float((column["v(vrp)"][before] + column["v(vrn)"][before]) / 2)
        readings.append(reading)
    return readings
