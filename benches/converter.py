"""Whole-converter transient runs"""

import contextlib
import os
import pathlib
import subprocess
import time

from benches import measure
from model import block_cache

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build" / "rtl" / "sar_ctrl.vvp"
CONTROLLER_LINK = "sar_ctrl.vvp"
CLOCK_PERIOD = 500e-9
CYCLES = 20
FRAME = CLOCK_PERIOD * CYCLES
FIRST_FRAME = 1.0e-6
OUTPUTS = ([f"code{bit}" for bit in range(10)] + ["eoc"]
           + [f"decisions{bit}" for bit in range(4)]
           + ["first_sign"] + [f"first_tdc{bit}" for bit in range(4)])
INTERNAL = ["clk", "xdut.xanalog.ck_cmp", "xdut.xanalog.tdc_clr", "xdut.xanalog.topp",
            "xdut.xanalog.topn", "xdut.xanalog.vrp", "xdut.xanalog.vrn", "xdut.xanalog.vcm",
            "xdut.dec"] + [f"xdut.t{k}" for k in range(1, 9)]


def levels_above():
    """The hand-written SPICE levels, with the project root put in for $ROOT as signoff does."""
    lines = []
    for name in ("adc_core", "cm_units", "adc_analog", "sar_ctrl_cosim", "sirtdc_adc"):
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        # ngspice lower-cases the netlist, quoted strings too, so the controller image is
        # reached through a link in the run folder rather than by a path that may hold capitals
        text = text.replace("$ROOT/build/rtl/sar_ctrl.vvp", CONTROLLER_LINK)
        lines += text.replace("$ROOT", str(ROOT)).splitlines()
    return lines


def trim_bits(code, width):
    """Two's complement or unsigned code as a list of bits, LSB first."""
    if not -(1 << (width - 1)) <= code < (1 << width):
        raise ValueError(f"trim code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def input_pwl(values, vcm, sign):
    """PWL points for one input pin, one DC level a conversion."""
    points = []
    for index, value in enumerate(values):
        level = vcm + sign * value / 2
        start = 0.0 if index == 0 else FIRST_FRAME + FRAME * index - 2e-6
        if index:
            points.append((start, points[-1][1]))
        points.append((start + 100e-9, level))
    return " ".join(f"{t:.4g} {v:.6f}" for t, v in points)


# reltol 1e-3 and a 10 ns largest step gave the same decisions, TDC codes and code as reltol
# 1e-4 at tt in 45% of the CPU; the tolerance_check bench repeats that comparison at each corner
RELTOL = 1e-3

# Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit. The decks keep 1
# through the first clock edge and from 100 ns before each sampling edge to the first falling
# CLK edge after CMP_EN falls, and set 7 with xtrtol in between, where only the clock gate and
# the tracking switches move. The comparators' DEC latches are not set at the operating point
# and settle at the first edge in a direction that depends on trtol, which moved the replica's
# first decision by 55 ps; a whole run at 3 or 7 changed TDC codes in the tolerance check.
TRTOL = 7
SAMPLE_CYCLES = 3

# the largest step, taken only in the quiet part of each half clock period
MAX_STEP = 50e-9


def deck_text(header, netlist, inputs, trim_cmp, trim_tdc, vdd, vref, vcm_in,
              assist=True, internal=False, whole_frames=False, reltol=RELTOL, trtol=TRTOL,
              max_step=MAX_STEP, report=False):
    """Deck of the whole converter converting one DC input a frame.

    The run ends 50 ns after the last result is read, in the middle of its EOC cycle, or with
    whole_frames at the end of the last frame.
    With trtol None the deck keeps the trtol of 1 that ngspice sets for XSPICE devices for the
    whole run. With report, ngspice's counters are printed at each change of trtol.
    """
    stop = FRAME * (len(inputs) - 1) + (10.75e-6 if whole_frames else 7.8e-6)
    high = f"{vdd}"
    cmp_bits = trim_bits(trim_cmp, 6)
    tdc_bits = trim_bits(trim_tdc, 4)
    lines = [
        "* sirtdc_adc conversions",
        f".include {header}",
        f".include {netlist}",
        *levels_above(),
        "",
        "* supplies and reference",
        f"vdd vdd 0 {vdd}",
        f"vref vref_source 0 {vref}",
        "rref vref_source vref 2",
        "",
        "* inputs through a 200 ohm source",
        f"vinp inp_source 0 pwl({input_pwl(inputs, vcm_in, +1)})",
        f"vinn inn_source 0 pwl({input_pwl(inputs, vcm_in, -1)})",
        "rinp inp_source vinp 200",
        "rinn inn_source vinn 200",
        "",
        "* clock, reset and mode",
        f"vclk clk_source 0 pulse(0 {high} {CLOCK_PERIOD} 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})",
        "rclk clk_source clk 50",
        f"vrst rst_n 0 pwl(0 0 {FIRST_FRAME * 0.75} 0 {FIRST_FRAME * 0.75 + 1e-9} {high})",
        f"vassist assist_en 0 {high if assist else 0}",
    ]
    for bit, level in enumerate(cmp_bits):
        lines.append(f"vtrimc{bit} trim_cmp{bit} 0 {high if level else 0}")
    for bit, level in enumerate(tdc_bits):
        lines.append(f"vtrimt{bit} trim_tdc{bit} 0 {high if level else 0}")
    lines += [
        "",
        "xdut vinp vinn clk rst_n assist_en",
        "+ trim_cmp0 trim_cmp1 trim_cmp2 trim_cmp3 trim_cmp4 trim_cmp5",
        "+ trim_tdc0 trim_tdc1 trim_tdc2 trim_tdc3 vref",
        "+ " + " ".join(OUTPUTS[:11]),
        "+ " + " ".join(OUTPUTS[11:]) + " vdd 0 sirtdc_adc",
        "",
        "* output pins loaded as by the pad ring wiring",
    ]
    for name in OUTPUTS:
        lines.append(f"cl_{name} {name} 0 20f")
    first = inputs[0]
    lines += [
        "",
        "* start in steady operation, tracking the first input with the references settled; the",
        "* settling after power-up is measured on its own by vcm_settle",
        f".ic v(xdut.xanalog.topp)={vcm_in + first / 2:.6f} v(xdut.xanalog.topn)={vcm_in - first / 2:.6f}",
    ]
    saved = OUTPUTS + ["i(vdd)", "i(vref)"] + (INTERNAL if internal else [])
    if trtol:
        saved += [name for name in ("clk", "xdut.cmp_en") if name not in saved]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saved),
        f"option reltol={reltol:g}",
        *transient_control(stop, max_step, len(inputs), trtol, vdd / 2, report),
        "wrdata outputs.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_control(stop, max_step, frames, trtol, threshold, report=False):
    """Control lines of the transient, at trtol outside the decision windows of each frame."""
    tran = f"tran 10n {stop:.6g} 0 {max_step:.3g}"
    summary = ["echo window end", "rusage all"] if report else []
    if not trtol:
        return [tran] + summary
    counters = ["rusage time traniter accept rejected"]

    # open at a fixed time before the sampling edge, close on CMP_EN and CLK
    events = [(f"time > {CLOCK_PERIOD + 100e-9:.6g}", f"set xtrtol={trtol:d}", "tracking 0")]
    for frame in range(frames):
        opening = FIRST_FRAME + frame * FRAME + (SAMPLE_CYCLES - 1) * CLOCK_PERIOD - 100e-9
        events += [(f"time > {opening:.6g}", "unset xtrtol", f"decisions {frame}"),
                   (f"v(xdut.cmp_en) > {threshold:g}", None, None),
                   (f"v(xdut.cmp_en) lt {threshold:g}", None, None),
                   (f"v(clk) lt {threshold:g}", f"set xtrtol={trtol:d}", f"idle {frame}")]

    # resume only a run that a condition stopped; resuming a finished run starts it again
    resume = ["if time[length(time) - 1] lt end_time", "resume", "end"]
    lines = [f"let end_time = {stop:.6g}"]
    for number, (condition, setting, label) in enumerate(events):
        lines.append(f"stop when {condition}")
        lines += [tran] if number == 0 else resume
        lines.append("delete all")
        if setting:
            lines.append(setting)
        if report and label:
            lines += [f"echo window {label}"] + counters
    return lines + resume + summary


def read_table(path):
    """Columns of a wrdata file keyed by vector name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        raise RuntimeError(f"{path} holds no data")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}

    # name branch currents as they were saved
    for name in list(columns):
        if name.endswith("#branch"):
            columns[f"i({name[:-len('#branch')]})"] = columns[name]
    return columns


def value_at(columns, name, when):
    """Value of a saved vector at a time, by linear interpolation."""
    times = columns["time"]
    values = columns[name]
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"{when} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def rising_edges(columns, name, threshold):
    """Times at which a saved vector crosses a threshold upwards."""
    times = columns["time"]
    values = columns[name]
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            edges.append(times[index])
    return edges


def decision_readings(columns, vdd, start=0.0, stop=None):
    """DEC and TDC code read 1 ns before each capture edge at which CK_CMP had evaluated.

    Needs a run with internal nodes saved. Returns (edge time, dec, tdc code) for each decision.
    """
    readings = []
    for edge in rising_edges(columns, "clk", vdd / 2):
        if edge < start or (stop is not None and edge > stop):
            continue
        before = edge - 1e-9
        if value_at(columns, "xdut.xanalog.ck_cmp", edge - 100e-9) < vdd / 2:
            continue
        code = 0
        for stage in range(1, 9):
            if value_at(columns, f"xdut.t{stage}", before) < vdd / 2:
                break
            code += 1
        dec = measure.logic_level(value_at(columns, "xdut.dec", before), vdd)
        readings.append((edge, dec, code))
    return readings


def conversion_readings(conversion, columns, vdd):
    """DEC, TDC code, top-plate residue and capture edge of each decision of one conversion.

    The conversion is one that run decoded with internal nodes saved; its decisions lie between
    the start of its frame and its EOC edge. The residue is read 1 ns before the comparators
    start, half a clock period before the capture edge.
    """
    start = FIRST_FRAME + FRAME * conversion["frame"]
    rows = []
    for edge, dec, code in decision_readings(columns, vdd, start=start, stop=conversion["time"]):
        evaluate = edge - CLOCK_PERIOD / 2 - 1e-9
        residue = (value_at(columns, "xdut.xanalog.topp", evaluate)
                   - value_at(columns, "xdut.xanalog.topn", evaluate))
        rows.append((edge, dec, code, residue))
    if not rows:
        raise ValueError(f"no decisions in the conversion at {conversion['time'] * 1e6:.3f} us")
    return rows


def vcm_movement(columns, readings, settle=100e-9):
    """Largest VCM excursion after a comparator edge or a DAC step of one conversion.

    Each CLK edge from the first evaluation to the last capture is one event: CLK falling starts
    the comparators and CLK rising moves the DAC. The excursion is taken against VCM 1 ns before
    the edge, over the settle time after it, so the slow recovery from the sampling instant and
    from power-up is not counted.
    """
    if not readings:
        raise ValueError("no decisions to bound the conversion")
    first = readings[0][0] - CLOCK_PERIOD / 2
    last = readings[-1][0]
    edges = [first + k * CLOCK_PERIOD / 2 for k in range(int(round((last - first) / (CLOCK_PERIOD / 2))) + 1)]
    times = columns["time"]
    values = columns["xdut.xanalog.vcm"]
    worst = 0.0
    for edge in edges:
        base = value_at(columns, "xdut.xanalog.vcm", edge - 1e-9)
        window = [v for t, v in zip(times, values) if edge <= t <= edge + settle]
        if not window:
            raise ValueError(f"no VCM samples after the edge at {edge * 1e6:.3f} us")
        worst = max(worst, max(abs(v - base) for v in window))
    return worst


def decode(columns, vdd, count):
    """Per-conversion outputs read in the middle of each EOC cycle."""
    edges = rising_edges(columns, "eoc", vdd / 2)
    if len(edges) < count:
        raise RuntimeError(f"expected {count} conversions, saw {len(edges)} EOC pulses")
    results = []
    for edge in edges[:count]:
        when = edge + CLOCK_PERIOD / 2

        def bits(prefix, width):
            return [measure.logic_level(value_at(columns, f"{prefix}{bit}", when), vdd)
                    for bit in range(width)]

        results.append({
            "time": edge,
            "code": measure.code_from_bits(bits("code", 10)),
            "decisions": measure.code_from_bits(bits("decisions", 4)),
            "first_sign": measure.logic_level(value_at(columns, "first_sign", when), vdd),
            "first_tdc": measure.code_from_bits(bits("first_tdc", 4)),
        })
    return results


def run(workdir, header, netlist, inputs, trim_cmp, trim_tdc, vdd, vref, vcm_in,
        assist=True, internal=False, log=print, separate=False, whole_frames=False,
        reltol=RELTOL, trtol=TRTOL, max_step=MAX_STEP, jobs=None, chains=None, shared=False):
    """Simulate the converter on a list of DC inputs and decode each conversion.

    With separate, each input is converted from reset in an ngspice process of its own; with
    chains, a list of lists of inputs, each list is converted one input after another from
    reset in a process of its own, and inputs is ignored. The processes run side by side, at
    most jobs at a time if it is given. Otherwise one transient converts the inputs one after
    another.
    With shared, each process's deck is looked up in build/model/blocks first (model/block_cache.py,
    keyed by the expanded deck and the controller image): a deck that another run has simulated is
    read back from there, one that another run is simulating is waited for, and one simulated here
    is stored.
    Returns the decoded conversions, the saved vectors and the CPU seconds of each process.
    """
    workdir = pathlib.Path(workdir)
    if chains:
        separate = True
        groups = [list(chain) for chain in chains]
        inputs = [value for chain in groups for value in chain]
    else:
        groups = [[value] for value in inputs] if separate else [list(inputs)]
    folders = [workdir / (f"conversion_{index}" if separate else "conversion")
               for index in range(len(groups))]
    if not CONTROLLER.exists():
        raise RuntimeError(f"no controller image {CONTROLLER}: run make rtl")
    started = time.time()
    log(f"converter: {len(inputs)} conversions in {len(groups)} process(es), assist "
        f"{'on' if assist else 'off'}, trim {trim_cmp}/{trim_tdc}, reltol {reltol:g}, "
        f"trtol {f'{trtol} outside the decisions' if trtol else 1}, "
        f"largest step {max_step * 1e9:g} ns")

    texts = [deck_text(header, netlist, group, trim_cmp, trim_tdc, vdd, vref, vcm_in, assist,
                       internal, whole_frames, reltol, trtol, max_step) for group in groups]
    cpu = [0.0] * len(groups)
    with contextlib.ExitStack() as held:
        entries = [None] * len(groups)
        if shared:
            image = block_cache.digest(CONTROLLER.read_bytes())
            for index, text in enumerate(texts):
                folders[index].mkdir(parents=True, exist_ok=True)
                entries[index] = held.enter_context(block_cache.held(
                    "conversion", text + f"* controller image\ncontroller {image}\n", folders[index], log))
        pending = []
        for index, entry in enumerate(entries):
            reused = _reuse(entry, folders[index]) if entry else None
            if reused is None:
                pending.append(index)
            else:
                cpu[index] = reused
                log(f"converter: {folders[index].name} reused {block_cache.shown(entry.folder)}, "
                    + ", ".join(f"{value * 1e3:+.3f} mV" for value in groups[index]))
        _simulate(folders, groups, texts, pending, entries, cpu, jobs, started, log)

    results = []
    tables = []
    for folder, group in zip(folders, groups):
        columns = read_table(folder / "outputs.txt")
        decoded = decode(columns, vdd, len(group))
        for frame, (value, result) in enumerate(zip(group, decoded)):
            result["input"] = value
            result["frame"] = frame
            result["columns"] = len(tables)
        tables.append(columns)
        results += decoded
    return results, (tables if separate else tables[0]), cpu


def _reuse(entry, folder):
    """Fill a run folder from a stored deck's entry; its CPU seconds, or None if none is stored."""
    stored = entry.stored()
    figures = stored[1].get("figures") if stored else None
    table = entry.folder / "outputs.txt"
    if not isinstance(figures, dict) or not table.is_file():
        entry.forget()
        return None
    data = table.read_bytes()
    if block_cache.digest(data) != figures.get("outputs_sha256"):
        entry.forget()
        return None
    (folder / "outputs.txt").write_bytes(data)
    (folder / "convert.log").write_text(stored[0])
    (folder / "convert.sp").write_text((entry.folder / "conversion.sp").read_text())
    return float(figures.get("cpu_s", 0.0))


def _simulate(folders, groups, texts, pending, entries, cpu, jobs, started, log):
    """Run the pending groups' decks, at most jobs at a time, and store those that have entries."""

    # start one ngspice process a group, at most jobs of them at a time
    def start(index):
        folder, group = folders[index], groups[index]
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / CONTROLLER_LINK
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(CONTROLLER)
        deck = folder / "convert.sp"
        deck.write_text(texts[index])
        table = folder / "outputs.txt"
        if table.exists():
            table.unlink()
        output = open(folder / "convert.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        running[process.pid] = (index, process, output)
        log(f"converter: {folder.name} started, "
            + ", ".join(f"{value * 1e3:+.3f} mV" for value in group))

    running = {}
    waiting = list(pending)
    limit = jobs or max(1, len(pending))
    while waiting and len(running) < limit:
        start(waiting.pop(0))

    # wait for each of its own processes, with its own CPU time; other children of this process
    # (a run started beside these) are left to whoever started them
    failed = []
    while running:
        ended = []
        for pid in list(running):
            got, status, usage = os.wait4(pid, os.WNOHANG)
            if got:
                ended.append((pid, status, usage))
        if not ended:
            time.sleep(0.5)
            continue
        for pid, status, usage in ended:
            index, process, output = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            output.close()
            cpu[index] = usage.ru_utime + usage.ru_stime
            folder = folders[index]
            problems = measure.run_log_problems((folder / "convert.log").read_text(errors="replace"))
            if process.returncode != 0 or not (folder / "outputs.txt").exists():
                problems.insert(0, f"exit {process.returncode}")
            if problems:
                failed.append(f"{folder.name} ({'; '.join(problems[:3])})")
            elif entries[index]:
                _store(entries[index], folder, cpu[index])
            log(f"converter: {folder.name} ended after {time.time() - started:.0f} s, "
                f"{cpu[index]:.0f} s CPU{', failed' if problems else ''}")
            if waiting:
                start(waiting.pop(0))
    if failed:
        raise RuntimeError("ngspice failed on " + ", ".join(failed))


def _store(entry, folder, cpu):
    data = (folder / "outputs.txt").read_bytes()
    temporary = entry.folder / "outputs.txt.part"
    temporary.write_bytes(data)
    os.replace(temporary, entry.folder / "outputs.txt")
    entry.store((folder / "convert.sp").read_text(), (folder / "convert.log").read_text(errors="replace"),
                {"outputs_sha256": block_cache.digest(data), "cpu_s": cpu}, folder)


def print_fit(inputs, codes):
    """Print the best-fit line through the codes and the worst code error; return all three."""
    error, gain, offset = measure.best_fit_code_error(inputs, codes)
    print(f"gain_codes_per_v = {gain:.2f}")
    print(f"offset_codes = {offset:.2f}")
    print(f"code_error_lsb = {error:.3f}")
    return error, gain, offset
