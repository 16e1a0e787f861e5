"""Post-divider bench: 1000 MHz through a driver inverter, s1 s0 stepped 00, 01, 10, 11, 00 in one transient,
output into the output buffer and 200 fF; counts output periods that are not the selected ratio.
Deck: benches/postdiv_ratios.sp."""

import numpy as np

from sulvo import measure, spice

PERIOD = 1e-9
EDGE = 60e-12
# (start, s1, s0, ratio); the last step (/8 back to /1) is the widest jump
STEPS = [(0e-9, 0, 0, 1), (30e-9, 0, 1, 2), (60e-9, 1, 0, 4), (100e-9, 1, 1, 8), (160e-9, 0, 0, 1)]
STOP = 190e-9
ALLOWANCE = 15e-9         # after each select change: up to 8 input periods to the latch window, then the new ratio
TOLERANCE = 0.1           # a period counts as right within 0.1 input period of ratio * T
NARROW = 0.4              # a high or low pulse under 0.4 input period is a glitch, allowance or not
SELECT_EDGE = 100e-12


def select_pwl(bit_index):
    """PWL points of one select source; the bench's inverter after it gives the bit itself."""
    points = []
    for start, s1, s0, _ in STEPS:
        level = 1 - (s1, s0)[bit_index]
        t0 = start + 0.37e-9  # off the input edges
        if points:
            points.append(f"{t0:.4g} {points[-1].split()[1]}")
        points.append(f"{t0 + SELECT_EDGE:.4g} {{{level}*vdd}}")
    return " ".join(points)


def deck(out_file):
    return spice.template("postdiv_ratios", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          edge=EDGE, high=f"{0.5 * PERIOD - EDGE:.4g}", period=PERIOD, s1=select_pwl(0),
                          s0=select_pwl(1), stop=STOP, data_file=out_file)


def decks():
    return [("postdiv", deck("postdiv.dat"))]


def edge_times(t, v, vdd, start, stop):
    """Mean 10-90 % rise and fall times between start and stop."""
    sel = (t >= start) & (t <= stop)
    t, v = t[sel], v[sel]
    lo, hi = 0.1 * vdd, 0.9 * vdd
    result = []
    for first, second, kind in ((lo, hi, "rise"), (hi, lo, "fall")):
        a = measure.crossings(t, v, first, kind)
        b = measure.crossings(t, v, second, kind)
        spans = [b[b > x][0] - x for x in a if np.any(b > x) and b[b > x][0] - x < 0.5 * PERIOD]
        if len(spans) < 5:
            raise spice.SimError(f"fewer than five whole {kind} edges at clk_out")
        result.append(float(np.mean(spans)))
    return result


def ratios():
    spice.run("postdiv", deck("postdiv.dat"))
    t, w = spice.waves(spice.folder() / "postdiv.dat", ["ckin", "out", "clk_out", "i_pd", "i_ob"])
    vdd = spice.vdd()
    rise = measure.crossings(t, w["out"], vdd / 2, "rise")
    both = measure.crossings(t, w["out"], vdd / 2, "both")
    both = both[both > 2e-9]  # past the start-up state
    errors, checked, counted = 0, set(), {}
    ends = [s[0] for s in STEPS[1:]] + [STOP]
    for (start, s1, s0, ratio), end in zip(STEPS, ends):
        edges = rise[(rise >= start + ALLOWANCE) & (rise <= end)]
        if len(edges) < 3:
            raise spice.SimError(f"fewer than 3 rising edges at s1 s0 = {s1}{s0} after the allowance")
        span = np.diff(edges) / PERIOD
        errors += int(np.sum(np.abs(span - ratio) > TOLERANCE))
        counted[(s1, s0)] = counted.get((s1, s0), 0) + len(span)
        checked.add((s1, s0))
    pulses = np.diff(both) / PERIOD
    glitches = int(np.sum(pulses < NARROW))
    div1_end = STEPS[1][0]
    rise_ps, fall_ps = edge_times(t, w["clk_out"], vdd, 5e-9, div1_end)
    power = {}
    for name, current in (("postdiv_div1_mw", w["i_pd"]), ("outbuf_mw", w["i_ob"])):
        sel = (t >= 5e-9) & (t <= div1_end)
        power[name] = -1e3 * vdd * np.trapezoid(current[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    sel = (t >= STEPS[3][0] + ALLOWANCE) & (t <= STEPS[4][0])
    power["postdiv_div8_mw"] = -1e3 * vdd * np.trapezoid(w["i_pd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    return {"ratio_errors": errors, "ratios_checked": len(checked), "periods_counted": sum(counted.values()),
            "glitches": glitches, "outbuf_rise_ps": 1e12 * rise_ps, "outbuf_fall_ps": 1e12 * fall_ps, **power}


def main():
    for name, value in ratios().items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"postdiv bench: {err}")
