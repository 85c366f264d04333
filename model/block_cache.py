"""Block runs shared between runs"""

import contextlib
import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "model" / "blocks"

# Raise this when the key or an entry's files change meaning, so that older entries are not read.
FORMAT = 1

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]*\"|'[^']*'|\S+)(?:\s+(\S+))?\s*$", re.IGNORECASE)
RANDOM = re.compile(r"\b(agauss|gauss|aunif|unif|limit|sgauss|sunif|rnd|poisson|exponential|trrandom|trnoise)"
                    r"\s*\(", re.IGNORECASE)
OPTION = re.compile(r"^\s*\.options?\b", re.IGNORECASE)
SEED = re.compile(r"\s+seed\s*=\s*\S+", re.IGNORECASE)


def digest(data):
    return hashlib.sha256(data).hexdigest()


def resolve(word, folder):
    path = pathlib.Path(word.strip("\"'"))
    for base in (folder, ROOT):
        if (base / path).is_file():
            return base / path
    return None


def section(text, name):
    match = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match.group(1) if match else None


def expand(text, folder, depth=0):
    """The lines that ngspice reads, with each included file or library section in place."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        kind, word, name = match.groups() if match else (None, None, None)
        library = bool(kind) and kind.lower() == "lib"
        # A .lib of one word opens a section. A file not found stays as a line for ngspice to report.
        path = resolve(word, folder) if kind and (name or not library) and depth < 20 else None
        content = path.read_text(errors="replace") if path else None
        if content is not None and library:
            content = section(content, name)
        if content is None:
            lines.append(line)
        else:
            lines += expand(content, path.parent, depth + 1)
    return lines


def start_up(folder):
    """What ngspice reads before the deck: its program, the .spiceinit and the models it loads."""
    parts = []
    program = shutil.which("ngspice")
    if program:
        status = os.stat(program)
        parts.append(f"ngspice {os.path.realpath(program)} {status.st_size} {status.st_mtime_ns}")
    home = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR") or os.environ.get("HOME", "/"))
    for init in (place / name for place in (folder, home) for name in (".spiceinit", "spice.rc")):
        if not init.is_file():
            continue
        parts.append(init.name)
        for line in init.read_text().splitlines():
            parts.append(line)
            words = line.split()
            path = resolve(words[1], init.parent) if len(words) == 2 and words[0] == "osdi" else None
            if path:
                parts.append(digest(path.read_bytes()))
    return parts


def key(name, text, folder):
    """A hash of all that decides a deck's result.

    Included files count by their content, not their path, and comment lines not at all. When
    nothing in the expanded deck draws a random number, the seed is left out too, so that the
    nominal block runs of every mismatch sample at a corner share one key.
    """
    # expand the includes and drop the comments
    lines = [line for line in expand(text, folder) if not line.lstrip().startswith("*")]

    # drop the seed when nothing draws
    if not any(RANDOM.search(line) for line in lines):
        lines = [SEED.sub("", line) if OPTION.match(line) else line for line in lines]

    hashed = hashlib.sha256()
    for part in [f"format {FORMAT}", name, *lines, *start_up(folder)]:
        hashed.update(part.encode() + b"\n")
    return hashed.hexdigest()[:32]


def shown(path):
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class Entry:
    """One deck's folder in the cache, held by this run."""

    def __init__(self, folder, name):
        self.folder = folder
        self.name = name
        self.log = folder / f"{name}.log"
        self.record = folder / "figures.json"

    def stored(self):
        """The stored log and record, or None when either cannot be read back whole."""
        try:
            record = json.loads(self.record.read_text())
            output = self.log.read_text()
        except (OSError, ValueError):
            return None
        if record.get("format") != FORMAT or record.get("log_sha256") != digest(output.encode()):
            return None
        return output, record

    def forget(self):
        self.record.unlink(missing_ok=True)

    def store(self, deck, output, figures, source):
        # write the record last, because a reader takes an entry without one as missing
        for path, text in ((self.folder / f"{self.name}.sp", deck), (self.log, output)):
            temporary = path.with_name(path.name + ".part")
            temporary.write_text(text)
            os.replace(temporary, path)
        record = {"format": FORMAT, "name": self.name, "source": str(source),
                  "log_sha256": digest(output.encode()), "figures": figures}
        temporary = self.record.with_name(self.record.name + ".part")
        temporary.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        os.replace(temporary, self.record)


@contextlib.contextmanager
def held(name, text, folder, log=print):
    """The cache entry of a deck, locked against other runs until the block ends."""
    entry = FOLDER / key(name, text, pathlib.Path(folder))
    entry.mkdir(parents=True, exist_ok=True)

    # wait for a run that is simulating the same deck
    with open(entry / "lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            log(f"characterise: {name} waits for {shown(entry)}")
            fcntl.flock(lock, fcntl.LOCK_EX)
        yield Entry(entry, name)
