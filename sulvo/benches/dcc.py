"""Duty-cycle corrector bench: 1000 MHz at the row's input duty through dcc -> postdiv (/1) -> outbuf -> 200 fF,
sense = clk_out, run from a supply ramp (from the power-up preset, or a known-good charge on the integrator) until
settled, 300 ns at most; the uncorrected row's run holds it at the preset."""

import os

import numpy as np

from sulvo import measure, spice
from sulvo.characterise.dcc import (FIRST_CHECK, PERIOD, RAMP, cycle_duty, run_end, settle_values, source_values,
                                    time_mean)

STOP = 300e-9             # from preset: the longest run, where one that has not settled ends
HOLD_STOP = 30e-9         # uncorrected run
FINAL_WINDOW = 50e-9      # duty_pct is the mean over the last 50 ns
SETTLE_BAND = 0.005       # settled once the 10-cycle mean duty stays within 0.5 % of the final duty
PRESET = 0.5              # the corrector's split MIMs start vctl and filt at vdd/2 on the supply ramp
RAW_DUTIES = (0.4, 0.6)   # the uncorrected row has no input duty of its own: its run takes both
RAMP_END = RAMP + 1e-9    # start_vctl_v: vctl's mean over the 2 periods from 1 ns past the ramp
LOOP_STEP = 20e-12        # closed run's max step, T/50 (the reason beside the deck's .tran)
# Known-good charge: the settled vctl of the nominal devices at each corner and input duty (runs from the preset;
# ff_hot 40 % extrapolated, still rising at 300 ns), put on the integrator so that the ramp lands vctl there, within
# the samples' spread of it, instead of 0.15-0.45 V away. ss_cold at 40 % keeps the preset: its narrow first pulses
# are where a power-up fault (the post-divider's select latch left at /2) was found, which a start at the settled
# vctl, with pulses near 50 % from the first period, would hide.
START_VCTL = {("tt", 0.4): 1.068, ("tt", 0.6): 0.732, ("ss_cold", 0.6): 0.690,
              ("ff_hot", 0.4): 1.306, ("ff_hot", 0.6): 0.644}
# With it, the OTA's diode node d1 at -0.5 V, which the ramp lifts through the load pfets' gates to ~1.0 V, its
# working level at tt: from 0 V it lands at 1.74 V and falls for ~60 ns at half the tail current, while the
# output side sinks unopposed and pulls vctl ~35 mV down (tt, 40 % input, nominal devices)
START_D1 = -0.5
# The divided-ratio cases also raise vref and filt, which land at about 0.43 and 0.44 of vdd from 0 V, to near vref's
# 0.496 (dcc_ratios). Here that left a slow drift that the settled test took for settled (a tt run ended 0.17 % off
# its value at 300 ns), so the loop runs do without.
START_VREF = 0.067        # of vdd
START_FILT = 0.05         # of vdd
KNOWN_CORNERS = {"tt", "ss_cold", "ff_hot"}   # corners the table was made at: a run at any other fails


def input_duty():
    """The row's input duty, or None in the run of the uncorrected row (which sets none)."""
    value = os.environ.get("SIGNOFF_DUTY_IN")
    if not value:
        return None
    value = float(value)
    if not 0.3 <= value <= 0.7:
        raise spice.SimError(f"SIGNOFF_DUTY_IN = {value} is outside 0.3-0.7")
    return value


def start_vctl(duty_in, corner):
    """vctl that the closed run starts from: its known-good charge, or None for the preset (vdd/2).
    SIGNOFF_DCC_START=preset starts every run from the preset (the yield sweep: power-up at every case)."""
    start = os.environ.get("SIGNOFF_DCC_START", "charge")
    if start not in ("charge", "preset"):
        raise spice.SimError(f"SIGNOFF_DCC_START = {start!r}: charge or preset")
    if start == "preset":
        return None
    if corner not in KNOWN_CORNERS:
        raise spice.SimError(f"no start of the dcc loop run known at corner {corner}")
    return START_VCTL.get((corner, round(duty_in, 3)))


def start_line(vctl, vdd, lift=0.0, reference=False):
    """The deck's start: an .ic at 0 V supplies that the ramp's vdd/2 (half of each MIM to vdd) and its lift raise
    to vctl, with the OTA's d1 near its working level (and vref and filt, with reference), or a comment for the
    preset."""
    if vctl is None:
        return "* start: the preset"
    if not 0.3 * vdd <= vctl <= 0.8 * vdd or not -0.05 < lift < 0.05:
        raise spice.SimError(f"start vctl {vctl} V (lift {lift} V) is outside the corrector's range at vdd {vdd} V")
    charge = f"{vctl - vdd / 2 - lift:.4g}"
    nodes = f"v(xdcc.vint)={charge} v(xdcc.vctl)={charge} v(xdcc.d1)={START_D1}"
    if reference:
        nodes += f" v(xdcc.vref)={START_VREF * vdd:.4g} v(xdcc.filt)={START_FILT * vdd:.4g}"
    return f".ic {nodes}  $ vctl lands near {vctl:.4g} V"


def deck(duty_in, stop, out_file, hold=False, max_step=5e-12):
    """benches/dcc_loop.sp (the corrector closed, ending once settled) or, with hold, benches/dcc_hold.sp."""
    if hold:
        return spice.template("dcc_hold", **source_values(duty_in), stop=stop, max_step=max_step, wave=out_file)
    start = start_line(start_vctl(duty_in, spice.corner()), spice.vdd())
    return spice.template("dcc_loop", **source_values(duty_in), **settle_values(FIRST_CHECK, stop),
                          start=start, max_step=max_step, wave=out_file)


def decks():
    """The decks main() runs at this corner: the row's input duty (SIGNOFF_DUTY_IN) closed, or both held."""
    duty_in = input_duty()
    if duty_in is not None:
        return [("dcc_loop", deck(duty_in, STOP, "dcc_loop.dat", max_step=LOOP_STEP))]
    names = [f"dcc_hold_in{round(100 * duty)}" for duty in RAW_DUTIES]
    return [(name, deck(duty, HOLD_STOP, f"{name}.dat", hold=True)) for name, duty in zip(names, RAW_DUTIES)]


NAMES = ["ckv", "clk_out", "vctl", "i_dcc", "i_pd", "i_ob"]


def corrected(duty_in):
    """Closed corrector from its start (preset or known-good charge) until settled: final duty at clk_out, settling
    time, final vctl, block powers, each over the last 50 ns of the run; and vctl once the supplies are up."""
    log = spice.run("dcc_loop", deck(duty_in, STOP, "dcc_loop.dat", max_step=LOOP_STEP))
    t, w = spice.waves(spice.folder() / "dcc_loop.dat", NAMES)
    vdd = spice.vdd()
    end = run_end(log, t, w["clk_out"], STOP)
    keep = t <= end
    t, w = t[keep], {name: value[keep] for name, value in w.items()}
    starts, duties = cycle_duty(t, w["clk_out"], vdd / 2)
    tail_start = end - FINAL_WINDOW
    tail = t >= tail_start
    try:  # one clk_out period per ckv period: a half-rate clk_out of dropped pulses reads near 50 % too
        duty = measure.duty_per_reference(t[tail], w["clk_out"][tail], w["ckv"][tail], vdd / 2)
    except ValueError as err:
        raise spice.SimError(f"clk_out over the last {FINAL_WINDOW * 1e9:.0f} ns: {err}") from None
    final = duties[starts >= tail_start]
    if len(final) < 40:
        raise spice.SimError("fewer than 40 periods in the final window")
    smooth = np.convolve(duties, np.ones(10) / 10, mode="valid")
    smooth_t = starts[9:]
    outside = np.nonzero(np.abs(smooth - duty) > SETTLE_BAND)[0]
    settle = float(smooth_t[outside[-1]]) if len(outside) else float(smooth_t[0])
    if settle > end - FINAL_WINDOW:
        raise spice.SimError(f"duty still moving at {settle * 1e9:.0f} ns, inside the final window")
    ckv = w["ckv"][tail]
    return {
        "duty_pct": 100 * duty,
        "settle_ns": 1e9 * settle,
        "run_ns": 1e9 * end,
        "duty_ripple_pct": 100 * float(np.std(final)),
        "duty_in_pct": 100 * measure.duty(t[tail], ckv, vdd / 2),
        "vctl_v": time_mean(t, w["vctl"], tail_start, end),
        "start_vctl_v": time_mean(t, w["vctl"], RAMP_END, RAMP_END + 2 * PERIOD),
        "dcc_mw": -1e3 * vdd * time_mean(t, w["i_dcc"], tail_start, end),
        "postdiv_div1_mw": -1e3 * vdd * time_mean(t, w["i_pd"], tail_start, end),
        "outbuf_mw": -1e3 * vdd * time_mean(t, w["i_ob"], tail_start, end),
    }


def uncorrected(duty_in):
    """Same chain with the corrector's input held at vdd/2, so vctl stays at its preset: duty over 10-30 ns."""
    name = f"dcc_hold_in{round(100 * duty_in)}"
    spice.run(name, deck(duty_in, HOLD_STOP, f"{name}.dat", hold=True))  # T/200
    t, w = spice.waves(spice.folder() / f"{name}.dat", NAMES)
    vdd = spice.vdd()
    sel = t >= 10e-9
    try:
        raw = measure.duty_per_reference(t[sel], w["clk_out"][sel], w["ckv"][sel], vdd / 2)
    except ValueError as err:
        raise spice.SimError(f"clk_out with the corrector held, 10-30 ns: {err}") from None
    # vctl carries the skew stage's 1 GHz kick-back: judge its 5 ns means, from the ramp's end, against the preset
    means = [time_mean(t, w["vctl"], a, a + 5e-9) for a in np.arange(5e-9, HOLD_STOP - 1e-12, 5e-9)]
    drift = np.max(np.abs(np.array(means) - PRESET * vdd))
    return {"duty_raw_pct": 100 * raw, "raw_vctl_drift_mv": 1e3 * float(drift)}


def main():
    spice.env("SIGNOFF_DIR")
    duty_in = input_duty()
    if duty_in is not None:   # the duty_cycle row: one input duty, with mismatch
        for name, value in corrected(duty_in).items():
            spice.figure(name, value)
        return
    for duty in RAW_DUTIES:   # the uncorrected row: both input duties, nominal devices
        for name, value in uncorrected(duty).items():
            spice.figure(name, value)
            spice.figure(f"{name}_in{round(100 * duty)}", value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as err:
        raise SystemExit(f"dcc bench: {err}")
