"""LDO bench: the DCO's regulator with the reference, loaded by the ring as measured at this corner.

The ring's load: one transient of three DCO instances, each on a stiff bench rail (code 0/0 at 1.50 and 1.51 V,
511/255 at 1.50 V), gives its average current over whole periods and dI/dV. Then, with that load, one deck takes
the operating point, the supply rejection (.ac) and the output noise (.noise), one transient the line regulation
(vdd held at levels over 1.71 to 1.89 V), and one the start-up from a 1 us vdd ramp and the load steps between
the two codes' currents.
Decks: benches/ldo_load.sp, benches/ldo_ac.sp, benches/ldo_line.sp, benches/ldo_tran.sp.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sulvo import spice
from sulvo.characterise import dco, ldo

RAIL = 1.50                 # vdd_dco, nominal
RAIL_STEP = 0.01            # the second rail voltage, for dI/dV
CODE_FAST, CODE_SLOW = (0, 0), (511, 255)
LOAD_RAMP = 5e-9            # the rails' and vdd's ramp in the load deck: the rings start from it
# averaging from here: at 0/0 the off bits' drains recover from the ramp (0/0 agreed to 0.03 % from 30 and 60 ns,
# today's DCO, tt); at 511/255 every bit is on and nothing recovers
LOAD_START = {"fast": 25e-9, "fast_up": 25e-9, "slow": 12e-9}
LOAD_STOP = 60e-9           # six whole periods at 511/255 at ss_cold
LOAD_TMAX = 12e-12          # T/80 at 0/0 on 1.50 V (~1 GHz)
CKV_LEVEL = 0.75            # ckv's rising crossings: mid-rail of 1.50 V, inside a vdd-level swing too
LINE = (1.71, 1.89)         # vdd range of the line regulation
# the line staircase's source levels: vdd at the pin lies 0.1 Ohm x I (~0.3 mV) below them, so the ends reach
# past the range; the first held 3 ms (the reference's filter bypass lets go ~0.1 ms after power-up), the rest
# 1.5 ms each (its filter, ~0.5 ms), each read over its last 50 us
LINE_LEVELS = (1.709, 1.755, 1.80, 1.845, 1.891)
LINE_FIRST, LINE_HOLD, LINE_READ, LINE_EDGE = 3e-3, 1.5e-3, 50e-6, 1e-6
LINE_TMAX = 2e-6
REJECTION_AT = {"psrr_100k_db": 1e5, "psrr_1m_db": 1e6, "psrr_10m_db": 1e7}
NOISE_BAND = (1e4, 25e6)
NOISE_SWEEP = (1e4, 30e6)    # 50 points a decade from 10 kHz stop short of 25 MHz: swept past it
RAMP = 1e-6                 # vdd's ramp in the start-up transient
SETTLE_AFTER_RAMP = 14e-6   # start-up window after the ramp's end (the row allows 10 us)
STEP_EDGE = 10e-9
STEP_HOLD = 4e-6            # each load level held this long after its step: a ringing loop gets a figure
STARTUP_BAND = 0.01         # within 1 % of the final vout
STEP_BAND = 1e-3            # within 1 mV
TRAN_TMAX = 5e-9
# The reference: the bench drives vref from a 1.20 V source through 20 kOhm of kit poly and 10 pF of MIM (a bench
# stimulus, the reference cell's output filter in size: high impedance behind ~10 pF) while STAND_IN is set;
# otherwise the reference cell itself, on the same vdd.
STAND_IN = False
# The DCO's ports: today's cell (codes, ckv, vdd, vss) has all of itself on the rail; the redesigned one
# (codes, ckv, vdd_dco, vdd, vss) has only the ring there and its drivers and ckv stage on vdd.
DCO_SPLIT_RAIL = False


def reference_lines(ramp=None):
    """The reference's lines: the cell, or the stand-in (with a ramp (s), its source rises with vdd)."""
    if not STAND_IN:
        return "xvref vref vdd 0 vref"
    source = f"vr vr0 0 PWL(0 0 {ramp:.6g} 1.2)" if ramp else "vr vr0 0 1.2"
    return "\n".join([
        "* reference stand-in (bench stimulus): 1.20 V behind 20 kOhm of kit poly and 10 pF of MIM",
        source,
        "xrvs vr0 vref 0 sky130_fd_pr__res_xhigh_po w=1 l=10",
        "xcvs vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70"])


def dco_line(name, code, ckv, rail):
    """One DCO instance at a fixed code (pins tied to the bench's code0/code1 levels), its ring on rail."""
    coarse, fine = code
    pins = [f"code{(coarse >> j) & 1}" for j in range(9)] + [f"code{(fine >> j) & 1}" for j in range(8)]
    supply = f"{rail} vdd 0" if DCO_SPLIT_RAIL else f"{rail} 0"
    return f"x{name} {' '.join(pins)} {ckv} {supply} dco"


LOAD_CASES = [("fast", CODE_FAST, RAIL), ("fast_up", CODE_FAST, RAIL + RAIL_STEP), ("slow", CODE_SLOW, RAIL)]


def load_deck():
    vdd = spice.vdd()
    rails, instances, probes = [], [], []
    for name, code, volts in LOAD_CASES:
        rails.append(f"vr_{name} rail_{name} 0 PWL(0 0 {LOAD_RAMP:.4g} {volts:g})")
        instances += [dco_line(name, code, f"ck_{name}", f"rail_{name}"),
                      *spice.inverter(f"ld_{name}", f"ck_{name}", f"ckl_{name}", 0.42, 0.84),
                      f"cw_{name} ck_{name} 0 20f"]
        probes += [f"v(ck_{name})", f"i(vr_{name})"]
    return spice.template("ldo_load", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          ramp=f"{LOAD_RAMP:.4g}", vdd=f"{vdd:g}", rails="\n".join(rails),
                          instances="\n".join(instances), tmax=f"{LOAD_TMAX:.4g}", stop=f"{LOAD_STOP:.4g}",
                          data="ldo_load.dat", probes=" ".join(probes))


def ring_load():
    """The ring's currents at this corner: {case: A} over whole ckv periods from LOAD_START."""
    spice.run("ldo_load", load_deck())
    names = [f"{kind}_{case}" for case, _, _ in LOAD_CASES for kind in ("ck", "i")]
    t, w = spice.waves(spice.folder() / "ldo_load.dat", names)
    return {case: ldo.ring_current(t, w[f"i_{case}"], w[f"ck_{case}"], CKV_LEVEL, LOAD_START[case])
            for case, _, _ in LOAD_CASES}


def line_points():
    """PWL of the line staircase and the end of each level's hold (s)."""
    points, ends, t = [(0.0, 0.0), (RAMP, LINE_LEVELS[0])], [], RAMP + LINE_FIRST
    ends.append(t)
    for level in LINE_LEVELS[1:]:
        points += [(t, points[-1][1]), (t + LINE_EDGE, level)]
        t += LINE_EDGE + LINE_HOLD
        ends.append(t)
    points.append((t + LINE_EDGE, LINE_LEVELS[-1]))
    return " ".join(f"{x:.9g} {v:g}" for x, v in points), ends


def line_deck(i0, g):
    levels, ends = line_points()
    return spice.template("ldo_line", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          hold=f"{LINE_HOLD:g}", levels=levels, reference=reference_lines(RAMP), i0=f"{i0:.6g}",
                          g=f"{g:.6g}", tstep="1u", stop=f"{ends[-1]:.9g}", tmax=f"{LINE_TMAX:g}",
                          data="ldo_line.dat", state="ldo_line_state.raw")


def line_regulation(i0, g):
    """max - min of vout (V) over vdd from 1.71 to 1.89 V, from the staircase's held levels; and every node's
    voltage at the end ({node: V})."""
    spice.run("ldo_line", line_deck(i0, g))
    _, volts = dco.read_state(spice.folder() / "ldo_line_state.raw")
    t, w = spice.waves(spice.folder() / "ldo_line.dat", ["vdd", "vout", "vref"])
    _, ends = line_points()
    vdd = ldo.held_values(t, w["vdd"], ends, LINE_READ)
    vout = ldo.held_values(t, w["vout"], ends, LINE_READ)
    return ldo.line_regulation(vdd, vout, *LINE), volts


def nodeset_lines(volts):
    """.nodeset lines from {node: V} (a transient's last point), the load's own source node left out."""
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in volts.items() if node not in ("iset", "vin"))


def ac_deck(i0, g, volts=None):
    return spice.template("ldo_ac", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=f"{spice.vdd():g}", reference=reference_lines(), i0=f"{i0:.6g}", g=f"{g:.6g}",
                          nodeset=nodeset_lines(volts or {}),
                          data_ac="ldo_ac.dat", noise_low=f"{NOISE_SWEEP[0]:g}", noise_high=f"{NOISE_SWEEP[1]:g}",
                          data_noise="ldo_noise.dat")


def step_points(i_fast, i_slow):
    """PWL of the load current (as volts): 0/0 through the start-up, down to 511/255, back to 0/0."""
    down = RAMP + SETTLE_AFTER_RAMP
    up = down + STEP_HOLD
    stop = up + STEP_HOLD
    points = [(0, i_fast), (down, i_fast), (down + STEP_EDGE, i_slow), (up, i_slow), (up + STEP_EDGE, i_fast),
              (stop, i_fast)]
    return " ".join(f"{round(t * 1e12)}p {i:.6g}" for t, i in points), down, up, stop


def tran_deck(i_fast, i_slow, g):
    steps, _, _, stop = step_points(i_fast, i_slow)
    return spice.template("ldo_tran", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          ramp=f"{RAMP:.4g}", vdd=f"{spice.vdd():g}", reference=reference_lines(RAMP),
                          steps=steps, alpha=f"{g * RAIL / i_fast:.6g}", tstep="1n", stop=f"{stop:.6g}",
                          tmax=f"{TRAN_TMAX:.4g}", data="ldo_tran.dat")


def small_signal(i0, g, volts):
    """Operating point (from the node voltages volts), rejection, noise: {figure: value}."""
    log = spice.run("ldo_ac", ac_deck(i0, g, volts), measures=("v(vout)", "v(vref)", "q_vdd"))
    folder = spice.folder()
    f, ac = spice.waves(folder / "ldo_ac.dat", ["rejection"])
    fn, noise = spice.waves(folder / "ldo_noise.dat", ["onoise"])
    vdd = spice.vdd()
    figures = {"vout_v": spice.measure(log, "v(vout)"), "vref_v": spice.measure(log, "v(vref)"),
               "noise_uv_rms": 1e6 * ldo.noise_rms(fn, noise["onoise"], *NOISE_BAND),
               "quiescent_mw": 1e3 * vdd * (spice.measure(log, "q_vdd") - (i0 + g * (spice.measure(log, "v(vout)")
                                                                                     - RAIL)))}
    for name, at in REJECTION_AT.items():
        figures[name] = ldo.transfer_db(f, ac["rejection"], at)
    return figures


def transients(i_fast, i_slow, g):
    """Start-up and load-step settle times (s)."""
    spice.run("ldo_tran", tran_deck(i_fast, i_slow, g))
    t, w = spice.waves(spice.folder() / "ldo_tran.dat", ["vout", "vdd", "vref", "iset"])
    _, down, up, stop = step_points(i_fast, i_slow)
    startup = ldo.settle_time(t, w["vout"], RAMP, STARTUP_BAND * RAIL, end=down, final_span=1e-6)
    settle = {"down": ldo.settle_time(t, w["vout"], down, STEP_BAND, end=up, final_span=0.5e-6),
              "up": ldo.settle_time(t, w["vout"], up, STEP_BAND, end=stop, final_span=0.5e-6)}
    return startup, settle


def decks():
    """The load deck, and the small-signal, line and transient decks at a nominal load (3 mA, 6 mS; 511/255 at
    2.9 mA; the small-signal deck without the line run's starting point): the bench's own follow the load deck's
    currents and the line run."""
    return [("ldo_load", load_deck()), ("ldo_ac", ac_deck(3e-3, 6e-3)), ("ldo_line", line_deck(3e-3, 6e-3)),
            ("ldo_tran", tran_deck(3e-3, 2.9e-3, 6e-3))]


def main():
    currents = ring_load()
    i0, g = ldo.small_signal_load(currents["fast"], currents["fast_up"], RAIL, RAIL + RAIL_STEP)
    with ThreadPoolExecutor(2) as pool:                       # two decks at once: the transient beside the others
        tran = pool.submit(transients, i0, currents["slow"], g)
        line, volts = line_regulation(i0, g)
        figures = small_signal(i0, g, volts)
        figures["line_regulation_mv"] = 1e3 * line
        startup, settle = tran.result()
    spice.figure("load_ma", i0 * 1e3)
    spice.figure("load_ms", g * 1e3)
    spice.figure("load_slow_ma", currents["slow"] * 1e3)
    for name in ("vout_v", "vref_v", "line_regulation_mv", "psrr_100k_db", "psrr_1m_db", "psrr_10m_db",
                 "noise_uv_rms", "quiescent_mw"):
        spice.figure(name, figures[name])
    spice.figure("startup_us", startup * 1e6)
    spice.figure("load_settle_down_ns", settle["down"] * 1e9)
    spice.figure("load_settle_up_ns", settle["up"] * 1e9)
    spice.figure("load_settle_ns", ldo.worst(settle)[1] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"ldo bench failed: {err}")
