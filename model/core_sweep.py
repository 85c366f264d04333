"""Comparator and TDC core: one swept transient, and the model's parameters from it"""

import concurrent.futures
import json
import pathlib
import subprocess

import numpy as np

from benches import measure
from model import block_cache

ROOT = pathlib.Path(__file__).resolve().parent.parent

# decisions one after another, each its own 100 ns cycle: input set in the first 25 ns, then
# 75 ns of evaluation, because at ss_cold the START line takes about 50 ns to reach its last
# stage and a 35 ns window read no code above 4
CYCLE = 100e-9
EVALUATE = 25e-9
CLEAR = 15e-9
FIRST = 10e-9

# Magnitudes in LSB of VREF/512 at the top plates, on a grid off the octaves so that the
# decisions fall at different phases of the TDC's steps
FULL_MAGNITUDES = [0.25 * 2 ** (k * 0.75) for k in range(16)]
SHORT_MAGNITUDES = [0.35, 2.0, 11.3, 64.0]
# model_linearity's trimmed dies (read by model_tdc_check too) are swept again at their own codes,
# with three more residues between 11.3 and 64 LSB, where T2 lies near the skip table's bound for
# code 2 and the comparator's delay is no straight line in log2 of the overdrive. That sweep
# holds the codes, so it has no decisions at second codes.
DIE_MAGNITUDES = [0.35, 2.0, 11.3, 22.6, 32.0, 45.3, 64.0]
MAGNITUDES = {"full": FULL_MAGNITUDES, "short": SHORT_MAGNITUDES, "die": DIE_MAGNITUDES}


def decision_plan(trim_cmp, trim_tdc, plan="full"):
    """(input in LSB, comparator trim, TDC trim) for each decision of the sweep.

    Both signs at the held codes give the delay table and the TDC thresholds, a few decisions
    at a TDC code eight away give its trim delay, and a few at a comparator code sixteen away
    give the comparator's trim step. The die plan has only the held codes.
    """
    magnitudes = MAGNITUDES[plan]
    full = plan == "full"
    held_only = plan == "die"
    other_tdc = trim_tdc - 8 if trim_tdc >= 8 else trim_tdc + 8
    other_cmp = trim_cmp - 16 if trim_cmp >= 0 else trim_cmp + 16
    decisions = []
    for magnitude in magnitudes:
        decisions += [(magnitude, trim_cmp, trim_tdc), (-magnitude, trim_cmp, trim_tdc)]
    if held_only:
        return decisions
    for magnitude in ([1.4, 5.7, 22.6] if full else [4.0]):
        decisions += [(magnitude, trim_cmp, other_tdc), (-magnitude, trim_cmp, other_tdc)]
    for magnitude in ([2.0, 8.0] if full else [4.0]):
        decisions += [(magnitude, other_cmp, trim_tdc), (-magnitude, other_cmp, trim_tdc)]
    return decisions


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.8g}" for time, value in points)


def _stepped(values, start_value):
    """PWL points that change to each value 1 ns after the start of its cycle."""
    points = [(0.0, start_value)]
    for index, value in enumerate(values):
        change = FIRST + index * CYCLE
        points += [(change, points[-1][1]), (change + 1e-9, value)]
    return points


def deck_text(header, netlist, plan, vdd, temp, vref, top_cm):
    """The sweep deck at one supply and temperature, the residue about the top plates' top_cm."""
    lsb = vref / 512
    count = len(plan)
    stop = FIRST + count * CYCLE
    inputs = [value * lsb for value, _, _ in plan]
    lines = [
        "* comparator and TDC core sweep",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'adc_core.spice'}",
        "",
        "* supply ramped from 0 V: the core has no DC solution at -40 C",
        f"vdd vdd 0 pwl(0 0 1n {vdd})",
        "vss vss 0 0",
        "",
        "* replica and trim levels at the divider's ratios, through the divider's impedance",
    ]
    taps = {"vrp": 0.6 * vref + vref / 32, "vrn": 0.6 * vref - vref / 32,
            "vtp": 0.6 * vref + vref / 80, "vtn": 0.6 * vref - vref / 80}
    for name, level in taps.items():
        lines += [f"v{name}_source {name}_source 0 {level:.6f}", f"r{name} {name}_source {name} 20k",
                  f"c{name} {name} 0 10p"]
    lines += [
        "",
        "* comparator clock and TDC clear through buffers of the clock gate's output size",
        ".subckt bench_inverter a y vdd vss",
        "xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u",
        "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u",
        ".ends",
        f"vck ck_n 0 pulse({vdd} 0 {FIRST + EVALUATE:.6g} 100p 100p {CYCLE - EVALUATE - 0.2e-9:.6g} {CYCLE:.6g})",
        "xbck ck_n ck_cmp vdd vss bench_inverter",
        f"vclr clr_n 0 pulse({vdd} 0 {FIRST + CLEAR:.6g} 100p 100p 5n {CYCLE:.6g})",
        "xbclr clr_n tdc_clr vdd vss bench_inverter",
        "",
        "* residue on the top plates through 2 kohm, the arrays as 1.1 pF, about the top plates'",
        "* common mode after the sampling edge (dac_gain), which the replica's taps do not follow",
        f"vinp inp_source 0 pwl({_pwl(_stepped([top_cm + v / 2 for v in inputs], top_cm))})",
        f"vinn inn_source 0 pwl({_pwl(_stepped([top_cm - v / 2 for v in inputs], top_cm))})",
        "rinp inp_source inp 2k",
        "rinn inn_source inn 2k",
        "cinp inp 0 1.1p",
        "cinn inn 0 1.1p",
        "",
        "* trim pins, each bit stepped with the plan",
    ]
    for bit in range(6):
        levels = [vdd if (trim_cmp & 0x3F) >> bit & 1 else 0.0 for _, trim_cmp, _ in plan]
        lines += [f"vtc{bit} tc{bit}_source 0 pwl({_pwl(_stepped(levels, levels[0]))})",
                  f"rtc{bit} tc{bit}_source tc{bit} 1k", f"ctc{bit} tc{bit} 0 20f"]
    for bit in range(4):
        levels = [vdd if trim_tdc >> bit & 1 else 0.0 for _, _, trim_tdc in plan]
        lines += [f"vtt{bit} tt{bit}_source 0 pwl({_pwl(_stepped(levels, levels[0]))})",
                  f"rtt{bit} tt{bit}_source tt{bit} 1k", f"ctt{bit} tt{bit} 0 20f"]
    lines += [
        "",
        "xcore inp inn ck_cmp tdc_clr tc0 tc1 tc2 tc3 tc4 tc5 tt0 tt1 tt2 tt3 vrp vrn vtp vtn dec",
        "+ t1 t2 t3 t4 t5 t6 t7 t8 vdd vss adc_core",
        "",
        "* controller inputs on DEC and T",
        "cdec dec 0 10f",
        *[f"ct{k} t{k} 0 10f" for k in range(1, 9)],
        f".ic v(inp)={top_cm} v(inn)={top_cm} "
        + " ".join(f"v({name})={level:.6f}" for name, level in taps.items()),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"option temp={temp}",
        # trapezoidal at reltol 1e-3 took 30% of the iterations of gear at 1e-4 and moved the
        # first six decisions by at most 45 ps (main) and 70 ps (replica) at ff, 1.2 V and 27 C;
        # gear at 1e-3 stopped there on a timestep too small at the replica's input
        "option reltol=1e-3 method=trap",
        "save v(ck_cmp) v(xcore.stop) v(xcore.start) v(dec) " + " ".join(f"v(t{k})" for k in range(1, 9)),
        # a 0.2 ns largest step: with none, trapezoidal integration stopped on a timestep too
        # small in a TDC latch (sa4) at ff_hot, 5 ns into the fifth decision of the short sweep
        f"tran 0.5n {stop:.6g} 0 0.2n uic",
        "rusage totiter",
        "wrdata sweep.txt v(ck_cmp) v(xcore.stop) v(xcore.start) v(dec) "
        + " ".join(f"v(t{k})" for k in range(1, 9)),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# A plan longer than this is swept in parts of PART decisions, each its own transient, side by side.
# Each decision is set up, cleared and read in its own 100 ns cycle, so a part reads the codes that
# the long sweep reads; the delays of later decisions move by up to 50 ps (main) and 23 ps
# (replica), as the replica's taps charge over a long sweep (the 42-decision plan at ff_hot
# against its three parts: the same 42 codes and decisions).
LONGEST = 18
PART = 14


def run(folder, header, netlist, plan, vdd, temp, vref, top_cm, log=print):
    """Simulate the sweep and read each decision: delays from CK_CMP, DEC and TDC code.

    model_sndr and model_linearity sweep the same die with the same plan at tt; the first run to
    reach a deck simulates it and stores its readings in build/model/blocks, keyed by the
    expanded deck with the sample's seed (model/block_cache.py), and the other reads them.
    A plan of more than LONGEST decisions runs in parts, each in a folder of its own.
    """
    folder = pathlib.Path(folder)
    if len(plan) <= LONGEST:
        return _run_part(folder, header, netlist, plan, vdd, temp, vref, top_cm, log)
    parts = [plan[start:start + PART] for start in range(0, len(plan), PART)]
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        futures = [pool.submit(_run_part, folder / f"part_{number}", header, netlist, part, vdd, temp,
                               vref, top_cm, log) for number, part in enumerate(parts)]
        readings = [reading for future in futures for reading in future.result()]
    with open(folder / "readings.json", "w") as handle:
        json.dump({"vdd": vdd, "temp": temp, "readings": readings}, handle, indent=1)
    return readings


def _run_part(folder, header, netlist, plan, vdd, temp, vref, top_cm, log=print):
    folder.mkdir(parents=True, exist_ok=True)
    deck = deck_text(header, netlist, plan, vdd, temp, vref, top_cm)
    (folder / "sweep.sp").write_text(deck)
    with block_cache.held("core_sweep", deck, folder, log) as entry:
        stored = entry.stored()
        if stored and isinstance(stored[1].get("figures"), dict) and len(
                stored[1]["figures"].get("readings", [])) == len(plan):
            (folder / "sweep.log").write_text(stored[0])
            readings = stored[1]["figures"]["readings"]
            log(f"core sweep: {len(plan)} decisions at {vdd} V and {temp} C reused "
                f"{block_cache.shown(entry.folder)} (simulated in {stored[1]['source']})")
        else:
            entry.forget()
            readings = simulate(folder, plan, vdd, temp, vref, log)
            entry.store(deck, (folder / "sweep.log").read_text(errors="replace"), {"readings": readings},
                        folder)
    with open(folder / "readings.json", "w") as handle:
        json.dump({"vdd": vdd, "temp": temp, "readings": readings}, handle, indent=1)
    return readings


def simulate(folder, plan, vdd, temp, vref, log=print):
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
    return read(table, plan, vdd, vref)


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
    readings = []
    for index, (value, trim_cmp, trim_tdc) in enumerate(plan):
        start = FIRST + EVALUATE + index * CYCLE
        clock = _crossing(times, column["v(ck_cmp)"], half, start - 1e-9, start + 3e-9)
        if clock is None:
            raise RuntimeError(f"no CK_CMP edge for decision {index}")
        end = start + CYCLE - EVALUATE - 1e-9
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
        readings.append({
            "input_lsb": value, "trim_cmp": trim_cmp, "trim_tdc": trim_tdc,
            "main_ns": None if main is None else float((main - clock) * 1e9),
            "replica_ns": float((replica - clock) * 1e9),
            "dec": int(column["v(dec)"][sample] > half), "code": code,
        })
    return readings
