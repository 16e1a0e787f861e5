"""The DCO's deck and its frequency at (coarse, fine) codes, from PWL-stepped transients started by a supply ramp
or from a warm start: the DCO bench's runs and the loop, model, spur, power and noise benches' characterisation."""

from collections import namedtuple
from pathlib import Path

import numpy as np

from sulvo import measure, spice

COARSE_BITS = 9
FINE_BITS = 8
FINE_MAX = 2 ** FINE_BITS - 1
COARSE_MAX = 2 ** COARSE_BITS - 1
EDGE = 80e-12           # code-source edges, before the bench's driver inverter
STAGGER = 10e-12        # bit j's edges come j * 10 ps late: 17 coincident edges stall the time step
TMAX = 12e-12           # T/57 at fmax at tt (T/47 at ff_hot); periods average to ~0.02 ps
# decks whose codes are all at coarse 64 or above (period >= 1.03 ns at tt, ~0.85 ns at ff_hot): the trap
# error goes as (step / period)^2, and 12 to 18 ps moved the last sign-off run's tt periods by 0.106 % at
# code 0 and 0.043 % at 63; 15 ps moved the spur bench's K_T decks by +0.02 % in period and +0.22 % (tt) and
# +0.35 % (ff_hot) in K_T, against +0.05 % from the windows alone
TMAX_SLOW = 15e-12
SLOW_CODE = 64
RAMP = 5e-9             # supply ramp: the ring starts from it, as on a chip (no .ic)
SETTLE = 3e-9           # after a code change: the switches and the low coarse bits' drain bias
# when coarse bit j turns off, its drains start near 0 V and recover their mid-supply bias through the
# bit's divider and drain resistor: tau = 11 ns for bit 3 and ~22 ns for bits 4-8 (the resistors shrink
# as the bit grows); wait ~2.7 tau
SETTLE_BIT = {3: 30e-9, 4: 60e-9, 5: 60e-9, 6: 60e-9, 7: 60e-9, 8: 60e-9}
START = RAMP + SETTLE_BIT[8]   # from power-up every drain recovers from 0 V
# a fine bit turning off kicks its drains ~0.2 V below vss (switch charge), recovering through its resistor
# to vss: tau = 5.7 ns for f4-f7 (the resistor shrinks as the bit grows); wait ~3 tau
FINE_SETTLE_BIT = {3: 8e-9, 4: 17e-9, 5: 17e-9, 6: 17e-9, 7: 17e-9}
# measured part of a setting: WINDOW_PERIODS periods of the code's estimated period, so the window_frequencies
# check (>= 4 rising edges) holds with the estimate 12 % fast; the 5 ns x (1 + 3c/511) windows held 6-9
# periods at tt and ff_hot but only 3.9 at ss_cold and 511. Shorter windows moved the last sign-off run's tt
# periods by <= 0.003 %: the settles, not the window, set the error.
WINDOW_PERIODS = 4.5
# warm start: a deck begins at the last point of a run from power-up (every node's voltage as .ic) instead of on
# the supply ramp, so the power-up and the drains' recovery from it are simulated once for many decks; its first
# code change comes WARM_LEAD in, once the restart's first steps have passed
WARM_LEAD = 0.5e-9
WARM_CODE = (0, 0)      # every bit off: any code is reached by turning bits on, with no drain to recover
Warm = namedtuple("Warm", "code time volts")   # the code held, the saved point's time (s), {node: V}


def ic_lines(volts):
    """A warm start's .ic lines, one a node: {node: V}."""
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in volts.items())
# period (s) at fine 0 at coarse 0 and 511, from the DCO bench's band runs; between them linear in the code (the
# bank's bow puts the middle codes below the line, so the windows there run long); another corner needs its own row
PERIOD_0_511 = {"ss_cold": (943e-12, 5197e-12), "tt": (678e-12, 3388e-12), "ff_hot": (541e-12, 2454e-12)}


def bits(value, count):
    return [(value >> j) & 1 for j in range(count)]


def period_estimate(coarse):
    corner = spice.corner()
    if corner not in PERIOD_0_511:
        raise spice.SimError(f"no period estimate for corner {corner} (PERIOD_0_511 has {', '.join(PERIOD_0_511)})")
    fast, slow = PERIOD_0_511[corner]
    return fast + (slow - fast) * coarse / COARSE_MAX


def change_settle(previous, code):
    """Wait after a code change: SETTLE, or the longest drain recovery of a bit that turns off."""
    coarse_off, fine_off = previous[0] & ~code[0], previous[1] & ~code[1]
    return max([SETTLE] + [SETTLE_BIT.get(j, 0) for j in range(COARSE_BITS) if coarse_off >> j & 1]
               + [FINE_SETTLE_BIT.get(j, 0) for j in range(FINE_BITS) if fine_off >> j & 1])


def schedule(codes, after=None):
    """Start and end of each setting's measured window, and the time each setting begins. after: the code a warm
    start holds (the first setting then begins WARM_LEAD in and waits as after a code change); None: power-up."""
    begins, windows = [], []
    t = 0.0 if after is None else WARM_LEAD
    previous = after
    for coarse, fine in codes:
        settle = START if previous is None else change_settle(previous, (coarse, fine))
        period = period_estimate(coarse)
        # the window opens 1.5 periods after the change: the period the code edge falls in is a mixed one and
        # the next is 0.013 % short at 511 (tt), so the first one measured is the third
        settle, window = max(settle, 1.5 * period), WINDOW_PERIODS * period
        settle, window = round(settle * 1e11) * 1e-11, round(window * 1e11) * 1e-11   # edges on a 10 ps grid
        begins.append(t)
        windows.append((t + settle, t + settle + window))
        t += settle + window
        previous = (coarse, fine)
    return begins, windows, t


def pwl(begins, levels, stop, vdd, delay=0.0):
    """PWL text for one bench source: level changes at each setting's start (plus delay), EDGE long."""
    points = [f"0 {levels[0] * vdd:g}"]
    for t, previous, level in zip(begins[1:], levels[:-1], levels[1:]):
        if level != previous:
            start = round((t + delay) * 1e12)   # whole picoseconds: near-equal breakpoints stall the time step
            points.append(f"{start}p {previous * vdd:g} {start + round(EDGE * 1e12)}p {level * vdd:g}")
    points.append(f"{round(stop * 1e12) + 1000}p {levels[-1] * vdd:g}")  # past the end
    return " ".join(points)


def time_step(codes):
    """Largest time step for a deck over these codes: TMAX, or TMAX_SLOW where every coarse code is slow."""
    return TMAX_SLOW if min(c for c, _ in codes) >= SLOW_CODE else TMAX


def deck(codes, name, until=None, tmax=None, extra=(), probes=("v(ckv)", "v(xdco.n3)", "i(vdco)"), warm=None,
         save_state=False):
    """Deck over the codes from power-up, or from a warm start (warm: a Warm, the supply then steady); until (s)
    cuts it short (start-up runs). tmax: the largest time step (time_step(codes) if None), extra: more lines
    (stimuli of other benches), probes: the vectors written. save_state: the run writes every vector over its
    last steps ({name}.raw, ASCII) for warm_state instead of the probes."""
    vdd = spice.vdd()
    tmax = tmax or time_step(codes)
    begins, windows, stop = schedule(codes, None if warm is None else warm.code)
    stop = until or stop
    end = np.ceil(stop * 1e9) * 1e-9 + 0.5e-9     # the analysis' end, off the grid of code edges
    levels, starts = (codes, begins) if warm is None else ([warm.code] + list(codes), [0.0] + begins)
    pwls = {}
    for j in range(COARSE_BITS):
        pwls[f"c{j}"] = pwl(starts, [1 - bits(c, COARSE_BITS)[j] for c, _ in levels], stop, vdd, j * STAGGER)
    for j in range(FINE_BITS):
        pwls[f"f{j}"] = pwl(starts, [1 - bits(f, FINE_BITS)[j] for _, f in levels], stop, vdd,
                            (COARSE_BITS + j) * STAGGER)
    if warm is None:
        supply, initial = f"PWL(0 0 {RAMP * 1e9:g}n {vdd:g})", ""
    else:
        supply = f"{vdd:g}"
        initial = (f"* warm start: every node at {warm.time * 1e9:.4f} ns of a run from power-up at code {warm.code}\n"
                   + ic_lines(warm.volts))
    if save_state:
        tstart, output = f"{end - 4 * tmax:.9g}", f"set filetype=ascii\nwrite {name}.raw"
    else:
        tstart, output = "0", f"wrdata {name}.dat {' '.join(probes)}"
    body = spice.template("dco_codes", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          supply=supply, **pwls, extra="".join(f"{line}\n" for line in extra), initial=initial,
                          tmax=f"{tmax:.3g}", stop=f"{end:.9g}", tstart=tstart, output=output)
    return body, windows


def read_state(path):
    """Every node voltage at the last point of a raw file, ASCII or binary (real, as ngspice writes a transient):
    (time, {node: V}). Devices' internal nodes (named with '#') are left out: the .ic operating point solves them
    from the rest. Of a binary file only the header and the last point are read."""
    with open(path, "rb") as raw:
        head = b""
        while b"Binary:\n" not in head and b"Values:\n" not in head and len(head) < 2 ** 26:
            chunk = raw.read(2 ** 16)
            if not chunk:
                break
            head += chunk
        binary = b"Binary:\n" in head
        if binary:
            head = head.partition(b"Binary:\n")[0]
            size = raw.seek(0, 2) - len(head) - len(b"Binary:\n")
        else:
            head += raw.read()
    text = head.decode("ascii", "replace")
    if not binary:
        text, found, values = text.partition("Values:\n")
        if not found:
            raise spice.SimError(f"{path}: not a raw file")
    if "Variables:\n" not in text:
        raise spice.SimError(f"{path}: not a raw file")
    rows = [line.split() for line in text.split("Variables:\n")[1].strip().splitlines()]
    count = len(rows)
    if count < 2 or rows[0][1] != "time":
        raise spice.SimError(f"{path}: {count} vectors, the first not time")
    if binary:
        if "Flags: real" not in text or size < 8 * count or size % (8 * count):
            raise spice.SimError(f"{path}: {size} bytes of real points for {count} vectors")
        with open(path, "rb") as raw:
            raw.seek(-8 * count, 2)
            last = np.frombuffer(raw.read(8 * count), dtype="<f8").tolist()
    else:
        numbers = values.split()
        if len(numbers) < count + 1 or len(numbers) % (count + 1):
            raise spice.SimError(f"{path}: {len(numbers)} values for {count} vectors")
        last = [float(x) for x in numbers[-count:]]
    volts = {}
    for (_, name, kind), value in zip(rows[1:], last[1:]):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            volts[name[2:-1]] = value
    if not volts or not all(np.isfinite(v) for v in volts.values()):
        raise spice.SimError(f"{path}: no finite node voltages")
    return last[0], volts


def warm_state(code, until, name, tmax=None, extra=()):
    """A run from power-up held at one code to until (s); returns its last point as a Warm for later decks."""
    body, _ = deck([code], name, until=until, tmax=tmax, extra=extra, save_state=True)
    spice.run(name, body)
    time, volts = read_state(spice.folder() / f"{name}.raw")
    return Warm(code, time, volts)


def simulate(codes, name, until=None, tmax=None, warm=None):
    """One transient over the codes; returns time, the waves (ckv, n3, i_vdco) and the measured windows."""
    body, windows = deck(codes, name, until, tmax=tmax, warm=warm)
    spice.run(name, body)
    t, w = spice.waves(spice.folder() / f"{name}.dat", ["ckv", "n3", "i_vdco"])
    return t, w, windows


def window_frequencies(t, ring, windows):
    """Mean frequency in each window, from the ring node's mid-supply crossings: its ~150 ps edges are
    resolved by the time step far better than ckv's, so the period averages hold to ~0.01 ps."""
    edges = measure.crossings(t, ring, spice.vdd() / 2, "rise")
    found = []
    for lo, hi in windows:
        inside = edges[(edges >= lo) & (edges <= hi)]
        if len(inside) < 4:
            raise spice.SimError(f"only {len(inside)} rising ckv edges between {lo:.4g} and {hi:.4g} s")
        found.append(measure.frequency(inside))
    return np.array(found)


def frequencies(codes, name="dco_codes", tmax=None, warm=None):
    """Frequencies (Hz) of the DCO at each (coarse, fine) pair, in order, from one PWL-stepped transient (from a
    warm start if warm is given; tmax: the time step, time_step(codes) if None)."""
    codes = [(int(c), int(f)) for c, f in codes]
    for c, f in codes:
        if not (0 <= c <= COARSE_MAX and 0 <= f <= FINE_MAX):
            raise ValueError(f"code ({c}, {f}) out of range")
    t, w, windows = simulate(codes, name, tmax=tmax, warm=warm)
    return window_frequencies(t, w["n3"], windows)


FINE_BAND = {"tt": 109, "ss_cold": 36, "ff_hot": 191}    # coarse code near 812.5 MHz, from band runs
CODE_500 = {"tt": 251, "ss_cold": 128, "ff_hot": 391}    # the 500 MHz cluster's centre: its top code at fine 0
# runs at ~503 MHz, so all four pairs reach into 500-1000 MHz (band runs)
