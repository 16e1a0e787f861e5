"""ngspice runs for the benches: the corner's header and the cells come from signoff, one folder a run.

A bench script runs inside `signoff run` or `signoff sim`, which set SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER. Any ngspice error, failed measure or missing output raises SimError.
"""

import os
import re
import subprocess
import tempfile
import threading
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# A "singular matrix" warning during the operating point's gmin or source stepping is not an error when a
# later step converges; an operating point that fails ends in one of these. A deck's own breakpoint (stop when,
# then resume) prints "doAnalyses: pause requested", which is no error.
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: (?!pause requested)|"
                    r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                    r"could not find a valid modelname|operating point could not|Transient op failed", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\S+\s*=\s*failed|measure .* failed|meas\w* .* failed", re.I | re.M)
# Scheduling priority of this bench's ngspice runs. signoff runs eight bench runs at once and most run two decks
# at a time, so the cores are shared about two to one. The flow bench (OpenROAD, 60-minute time-out, normal
# priority) goes first, the loop bench, the longest chain of ngspice runs, sets 5, and the others yield to both
# (nice 10). Priority moves no figure: each run is the same deck on one thread.
NICE = 10
# Time-out of one deck (wall minutes). Beside the loop's runs and the other benches' (about twenty ngspice at
# once on eight cores) a niced deck gets about a third of a core: a 13-minute deck (the DCO bands) takes ~40.
DECK_MINUTES = 90
DECKS = ROOT / "benches"            # plain decks that the block benches fill in (template)
FIELD = re.compile(r"@(\w+)@")     # a deck's field: @name@ (SPICE's own braces and $ comments stay free)


class SimError(RuntimeError):
    """A simulation that did not give its result: never read as a figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff (signoff sim signoff/sulvo.toml BENCH)")
    return value


_thread = threading.local()   # a bench thread's own sub-folder of the run folder (subfolder)
_printing = threading.Lock()   # one figure a line while threads print


def folder():
    path = Path(env("SIGNOFF_DIR")) / getattr(_thread, "sub", "")
    path.mkdir(parents=True, exist_ok=True)
    return path


@contextmanager
def subfolder(name):
    """This thread's runs in SIGNOFF_DIR/name: a chain run beside another keeps its own deck inputs (preset.hex)."""
    if not name or "/" in name or name.startswith("."):
        raise SimError(f"sub-folder {name!r} is not a plain folder name")
    before = getattr(_thread, "sub", "")
    _thread.sub = name
    try:
        yield folder()
    finally:
        _thread.sub = before


def say(text):
    """One line of the bench's output, whole while threads print."""
    with _printing:
        print(text, flush=True)


def corner():
    return env("SIGNOFF_CORNER")


def vdd():
    return float(env("SIGNOFF_VDD"))


def temp():
    return float(env("SIGNOFF_TEMP"))


def preamble(*circuits):
    """Model header, the cells under test and any project files above them (the analog top, stand-ins)."""
    lines = [f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / c}"' for c in circuits]
    return "\n".join(lines)


def fet(name, d, g, s, kind, w, l=0.15):
    """One 01v8 MOSFET instance line for a bench driver, with the one-finger junction areas."""
    body = "vdd" if kind == "p" else "0"
    a, p = w * 0.29, 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {body} sky130_fd_pr__{kind}fet_01v8 w={w:g} l={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def inverter(name, inp, out, wn, wp):
    """A bench driver inverter on vdd: the real source impedance and edges in front of a block's input."""
    return [fet(f"xp_{name}", out, inp, "vdd", "p", wp), fet(f"xn_{name}", out, inp, "0", "n", wn)]


def template(deck, **values):
    """Body of the plain deck benches/DECK.sp (between its title line and .end) with each @field@ filled from
    values. A field with no value, or a value with no field, is an error."""
    path = DECKS / f"{deck}.sp"
    if not path.exists():
        raise SimError(f"no deck {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("*") or lines[-1].strip().lower() != ".end":
        raise SimError(f"{path}: a plain deck opens with a title line and closes with .end")
    text = "\n".join(lines[1:-1])
    fields = set(FIELD.findall(text))
    if fields - values.keys() or values.keys() - fields:
        raise SimError(f"{path}: fields without values {sorted(fields - values.keys())}, "
                       f"values without fields {sorted(values.keys() - fields)}")
    return FIELD.sub(lambda m: str(values[m.group(1)]), text)


def write_deck(name, body):
    """The deck file of one run in this bench's folder: title line, body, .end."""
    deck = folder() / f"{name}.sp"
    deck.write_text(f"* {name} at corner {corner()}\n{body}\n.end\n")
    return deck


def run(name, body, minutes=DECK_MINUTES, measures=()):
    """Run one deck in this bench's folder; returns the log text. body holds everything after the title line."""
    where = folder()
    deck = write_deck(name, body)
    returncode, log, cpu = _ngspice(deck.name, where, minutes * 60)
    if returncode is None:
        raise SimError(f"{name}: ngspice had not finished after {minutes} minutes")
    # the run's own CPU time, for the bench's time budget; no figure reads it
    (where / f"{name}.log").write_text(log + f"\n* ngspice CPU time: {cpu:.1f} s\n")
    check_log(log, returncode, f"{name} (see {where / (name + '.log')})")
    for wanted in measures:
        if measure(log, wanted) is None:
            raise SimError(f"{name}: measure {wanted} not in the log")
    return log


def _ngspice(deck, where, timeout):
    """ngspice -b on one deck: (exit code or None on time-out, stdout + stderr, CPU seconds of that process).
    wait4 on its own pid keeps the CPU time apart from the other ngspice runs of the bench."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        # nice execs ngspice in its own process, so wait4 on the pid still reads ngspice's CPU time
        proc = subprocess.Popen(["nice", "-n", str(NICE), "ngspice", "-b", deck], cwd=where, stdout=out, stderr=err,
                                text=True)
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), proc.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    return None if expired.is_set() else proc.returncode, log, usage.ru_utime + usage.ru_stime


def check_log(log, returncode, what):
    """Raise SimError for a failed run: a non-zero exit, an error line, a failed operating point or measure."""
    bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if returncode != 0 or bad:
        raise SimError(f"{what}: ngspice failed (exit {returncode}): {bad[:3]}")
    if FAILED_MEASURE.search(log):
        raise SimError(f"{what}: a measure failed")


def measure(log, name):
    """The last value that ngspice printed as 'name = number', or None."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    return float(found[-1]) if found else None


def waves(path, names):
    """Columns of a wrdata file written with wr_singlescale: time first, then the named vectors."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise SimError(f"{path}: expected {len(names) + 1} finite columns, found {data.shape[1]}")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}


def figure(name, value):
    """Print one figure for signoff; a missing or non-finite value is an error, never a number."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no value")
    say(f"{name} = {value:.6g}")
