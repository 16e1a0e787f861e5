"""The reference alone at a corner: operating point, line sweep, supply rejection (.ac), output noise (.noise),
power and start-up from a 1 us and a 100 us supply ramp, as plain decks run through sulvo.spice; the measures
of those runs; `python3 -m sulvo.characterise.vref` prints them as figures (bench vref)."""

import numpy as np

from sulvo import measure, spice

SUPPLY_R = 1.0          # supply source impedance (ohm): a pad, bond wire and rail, in series with the ramp
LINE = (1.71, 1.89)     # vdd range of the line figure (V)
LINE_STEP = 0.01
PSRR_AT = {"100k": 1e5, "1m": 1e6, "10m": 1e7}
NOISE_BAND = (1e4, 25e6)
NOISE_TABLE = (1e3, 100e6)   # .noise and output-impedance table, wider than the band
SETTLE_BAND = 0.01      # start-up: within 1 % of the final value
RAMPS = {"1us": 1e-6, "100us": 100e-6}
# after the ramp: past the filter bypass's opening (65 to 220 us in; ss_cold's 100 us ramp the latest), to show that
# vref does not step when it opens
AFTER_RAMP = 500e-6
TMAX = 100e-9           # start-up step ceiling: the kick and the core settle in a few hundred ns
FINAL_AGREE = 1e-3      # the start-up run's end against the operating point (share of vref): else not settled


def load_lines(node="vref"):
    """The reference's load: ~50 fF of wire and the gates of two regulators' error amplifiers (kit devices)."""
    return [f"xload_wire {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF of wire to two regulators",
            f"xload_g1 0 {node} 0 0 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ error-amp gate",
            f"xload_g2 0 {node} 0 0 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


def dut_lines(supply):
    """Source, its impedance and the cell with its load; supply is the source's value text (DC, PWL, ac).
    Device bypass off: the filter settles at ~0.3 mV/us, below bypass's tolerances, and with bypass on the MOS
    filter capacitor kept its last current and held vref 44 mV low after start-up."""
    return [".option bypass=0", f"vsup sup 0 {supply}", f"rsup sup vdd {SUPPLY_R:g}", "xref vref vdd 0 vref"] \
        + load_lines()


# the start-up's weak pull-up, the one start-up device that carries current once the core runs (a schematic
# device name: an extracted cell renumbers its devices)
STARTUP_DEVICE = "@m.xref.xmw.msky130_fd_pr__pfet_01v8"
# the zero state: core off (no current, pg at vdd), filter empty; the operating point starts from it
ZERO_STATE = ("vref", "xref.vcore", "xref.na", "xref.nb", "xref.nr", "xref.tail", "xref.tb")


def static_deck(vdd):
    """Operating point at vdd (vref, supply current), line sweep, rejection: one deck."""
    lo, hi = LINE
    points = int(round((hi - lo) / LINE_STEP))
    nodeset = " ".join([f"v({node})=0" for node in ZERO_STATE] + [f"v(xref.pg)={vdd:g}", f"v(xref.nl)={vdd:g}"])
    return "\n".join([spice.preamble(), *dut_lines(f"dc {vdd:g} ac 1"), f".nodeset {nodeset}",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15  $ the operating points to ~1 uV: the line figure is ~1 mV",
        ".control",
        "set wr_singlescale",
        "op",
        "print v(vref) v(xref.vcore) i(vsup)",
        "echo vref_op = $&v(vref)",
        "let supply_a = -i(vsup)",
        "echo supply_a = $&supply_a",
        f"let startup_a = abs({STARTUP_DEVICE}[id])",
        "echo startup_a = $&startup_a",
        f"dc vsup {lo:g} {hi:g} {(hi - lo) / points:.6g}",
        "wrdata line.txt v(vref)",
        "ac dec 20 1k 100Meg",
        "let ratio = mag(v(vref)) / mag(v(vdd))",
        "wrdata psrr.txt ratio",
        ".endc"])


def noise_deck(vdd):
    """Output noise of vref at vdd (the default solver: KLU breaks .noise), then the output impedance at vref from
    a test current (zero during .noise): the filter's resistance and pole."""
    return "\n".join([spice.preamble(), ".option sparse  $ KLU breaks .noise", *dut_lines(f"dc {vdd:g} ac 1"),
        "iprobe vref 0 dc 0 ac 0  $ test current for the output impedance",
        ".control",
        "set wr_singlescale",
        f"noise v(vref) vsup dec 20 {NOISE_TABLE[0]:g} {NOISE_TABLE[1]:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "alter @vsup[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        f"ac dec 20 1 {NOISE_TABLE[1]:g}",
        "let zout = mag(v(vref))",
        "wrdata zout.txt zout",
        ".endc"])


def startup_deck(vdd, ramp):
    """Every node at 0 V, vdd ramped from 0 to vdd in ramp; vref and the inner nodes written."""
    stop = ramp + AFTER_RAMP
    return "\n".join([spice.preamble(), *dut_lines(f"pwl(0 0 {ramp:.6g} {vdd:g})"),
        ".control",
        "set wr_singlescale",
        f"tran {TMAX:.3g} {stop:.6g} uic",
        "wrdata startup.txt v(vref) v(xref.vcore) v(xref.tb) v(vdd)",
        ".endc"])


def columns(path, count):
    """The scale and count vectors of a wrdata table written with wr_singlescale."""
    x, cols = spice.waves(path, [f"c{k}" for k in range(count)])
    return x, [cols[f"c{k}"] for k in range(count)]


# measures (each raises ValueError on a garbled or missing input)

def _series(x, y):
    x, y = measure._check(x, y)   # shape, finite, not falling
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise")
    return x, y


def spread(x, y, lo, hi):
    """Highest less lowest y over x in [lo, hi]; the sweep must cover the range."""
    x, y = _series(x, y)
    if x[0] > lo + 1e-9 or x[-1] < hi - 1e-9:
        raise ValueError(f"sweep {x[0]:g}..{x[-1]:g} does not cover {lo:g}..{hi:g}")
    inside = y[(x >= lo - 1e-9) & (x <= hi + 1e-9)]
    return float(inside.max() - inside.min())


def at_frequency(f, y, where):
    """y at frequency where, interpolated in log f; where must lie inside the table."""
    f, y = _series(f, y)
    if f[0] <= 0 or not f[0] <= where <= f[-1]:
        raise ValueError(f"{where:g} Hz is outside the table {f[0]:g}..{f[-1]:g}")
    return float(np.interp(np.log(where), np.log(f), y))


def integrated_noise(f, density, lo, hi):
    """rms (V) of a noise density (V/sqrt(Hz)) integrated from lo to hi: trapezoids in ln f of S f."""
    f, density = _series(f, density)
    if f[0] <= 0 or f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9) or not lo < hi:
        raise ValueError(f"table {f[0]:g}..{f[-1]:g} Hz does not cover {lo:g}..{hi:g}")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    grid = np.unique(np.r_[lo, f[(f > lo) & (f < hi)], hi])
    power = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power * grid, np.log(grid))))


def corner_frequency(f, zout):
    """Frequency (Hz) where the output impedance has fallen to 1/sqrt(2) of its value at the table's first point
    (the filter's pole), interpolated in log f and log z."""
    f, zout = _series(f, zout)
    if f[0] <= 0 or np.any(zout <= 0):
        raise ValueError("frequencies and impedances must be positive")
    level = zout[0] / np.sqrt(2)
    below = np.nonzero(zout < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the impedance never falls 3 dB inside the table")
    k = below[0]
    share = np.log(level / zout[k - 1]) / np.log(zout[k] / zout[k - 1])
    return float(np.exp(np.log(f[k - 1]) + share * np.log(f[k] / f[k - 1])))


def settle_time(t, v, final, band, start):
    """Time after start from which v stays within band (a share of final) of final to the wave's end. A wave that
    ends outside the band, or that starts after start, has no settle time."""
    t, v = _series(t, v)
    if not final or not 0 < band < 1:
        raise ValueError("final must be non-zero and band a share between 0 and 1")
    if t[0] > start or t[-1] <= start:
        raise ValueError(f"start {start:g} s is not inside the wave {t[0]:g}..{t[-1]:g}")
    outside = np.abs(v - final) > band * abs(final)
    if outside[-1]:
        raise ValueError("the wave ends outside the band")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]       # last sample outside: the band is entered between it and the next
    edge = final + np.sign(v[last] - final) * band * abs(final)
    entered = t[last] + (edge - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])
    return float(max(entered - start, 0.0))


# runs

def static(vdd=None):
    """vref at vdd (V) from the zero state, supply current (A), the start-up's current once running (A), line
    spread over LINE (V), rejection {name: dB}."""
    vdd = spice.vdd() if vdd is None else vdd
    log = spice.run("vref_static", static_deck(vdd), measures=("vref_op", "supply_a", "startup_a"))
    where = spice.folder()
    x, (line,) = columns(where / "line.txt", 1)
    f, (ratio,) = columns(where / "psrr.txt", 1)
    try:
        rejection = {name: 20 * np.log10(at_frequency(f, ratio, at)) for name, at in PSRR_AT.items()}
        line_spread = spread(x, line, *LINE)
    except ValueError as err:
        raise spice.SimError(f"vref_static: {err}")
    return (spice.measure(log, "vref_op"), spice.measure(log, "supply_a"), spice.measure(log, "startup_a"),
            line_spread, rejection)


def noise(vdd=None):
    """Output noise of vref (V rms) over NOISE_BAND from .noise; the filter's resistance (ohm, the output
    impedance at 1 Hz) and pole (Hz)."""
    vdd = spice.vdd() if vdd is None else vdd
    spice.run("vref_noise", noise_deck(vdd))
    f, (density,) = columns(spice.folder() / "noise.txt", 1)
    fz, (zout,) = columns(spice.folder() / "zout.txt", 1)
    try:
        return integrated_noise(f, density, *NOISE_BAND), float(zout[0]), corner_frequency(fz, zout)
    except ValueError as err:
        raise spice.SimError(f"vref_noise: {err}")


def startup(name, ramp, final, vdd=None):
    """Time (s) from the ramp's end to vref within 1 % of final, from every node at 0 V."""
    vdd = spice.vdd() if vdd is None else vdd
    with spice.subfolder(f"startup_{name}") as where:
        spice.run(f"vref_startup_{name}", startup_deck(vdd, ramp))
        t, (v, _, _, _) = columns(where / "startup.txt", 4)
    if abs(v[-1] - final) > FINAL_AGREE * abs(final):
        raise spice.SimError(f"start-up {name}: vref ends at {v[-1]:.4f} V, the operating point is {final:.4f} V")
    try:
        return settle_time(t, v, final, SETTLE_BAND, ramp)
    except ValueError as err:
        raise spice.SimError(f"start-up {name}: {err}")


def main():
    vdd = spice.vdd()
    vref, supply, startup_current, line, rejection = static(vdd)
    spice.figure("vref_v", vref)
    spice.figure("line_mv", 1e3 * line)
    for name, value in rejection.items():
        spice.figure(f"psrr_{name}_db", value)
    spice.figure("power_mw", 1e3 * supply * vdd)
    spice.figure("startup_running_na", 1e9 * startup_current)
    rms, resistance, pole = noise(vdd)
    spice.figure("noise_uv_rms", 1e6 * rms)
    spice.figure("filter_mohm", 1e-6 * resistance)
    spice.figure("filter_pole_hz", pole)
    for name, ramp in RAMPS.items():
        spice.figure(f"startup_{name}_us", 1e6 * startup(name, ramp, vref, vdd))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"vref bench: {err}")
