"""Closed loop at 812.5 MHz (N = 16.25), the logic in d_cosim: presets measured from this corner's blocks, an
open-loop run to place the reference phase, the settling run with two phase steps (1.5 tau_dz from the preset,
0.5 tau_dz at KICK_CYCLE); at tt on transistors, beside it 32 transistor cycles at the tracking gains from a lock on
the DCO stand-in; elsewhere on the DCO stand-in, then 16 transistor cycles from lock. tt's transistor runs hold every
loop block with the output path (which only loads the DCO) as its measured load on ckv; the corners' the whole top."""

import os
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import logic_blocks
from model import loop as model
from model.presets import F_TARGET, KICK_CYCLE, N_TARGET, T_REF, design, stage_weights
from sulvo import agreement, lockfig, measure, spice
from sulvo.characterise import dco, detector, dtc, standin

CYCLES = 80             # reference cycles of the settling run: the rows need 80, and read the last 64
# Away from tt (two runs): the stand-in settling run as long as tt's, for the same rows; then transistors
# from lock, four cycles before a 0.5 tau step (inside the dead zone: the bang-bang alone answers it) and
# twelve for its correction (slewed back at ~20 ps a cycle).
# The first model.MAP_EDGES feedback edges after the release still run on the presets (the DTC map's stages):
# the logic holds on them, and the transistor run's correction figures leave them out.
STANDIN_CYCLES = 80
# tt, beside the settling run: from a lock on the stand-in, cycles on transistors at the shipped tracking gains
# (model.Settings' defaults) after the MAP_EDGES held edges; the first filter step after them runs at the
# acquisition registers, set to the tracking gains for the run (tracking_settings).
TRACKING_CYCLES = 32 + model.MAP_EDGES
TRANSISTOR_CYCLES = 16 + model.MAP_EDGES
TRANSISTOR_KICK_CYCLE = 3
TRANSISTOR_KICK = 0.5
# Its open-loop runs to 208 ns, read from 145 ns: at ss_cold the DCO's divider periods still moved 4-5 ps a
# cycle at 70-110 ns (bank drains, cold) where ff_hot's had settled within 1.4 ps; the fine trim and the
# start in lock need the settled frequency.
TRANSISTOR_PRERUN_CYCLES = 7.2
TRANSISTOR_SETTLED = 145e-9
# Divider periods alike within SPREAD_MAX at the held codes, read once the bank drains have settled (at ss_cold
# they still moved the period 4-5 ps a cycle at 70-110 ns). On the whole transistor deck past 145 ns the periods
# scatter by +-3 ps about a settled mean (ss_cold, codes 33/70 after a -15 LSB trim: 19689.9, 19692.9, 19687.1,
# 19692.7 ps), which 5 ps rejected in a development run.
SPREAD_MAX = 5e-12
TRANSISTOR_SPREAD_MAX = 8e-12
LEAD = 4                # reference cycles before edge 0, in reset: the logic's registers take the presets and the
                        # DTC map's two stages fill from them
SUPPLY_RAMP = 5e-9      # deck start: the supply's rise
REF_START = 8e-9        # earliest reference edge: 3 ns after the supply is up, so refbuf runs at full supply
FIRST_EDGE = LEAD * T_REF + REF_START   # earliest edge 0 (an open-loop run's): the reference starts LEAD cycles before it
# After the ramp the DCO's off bank drains settle through their bias dividers: with the instanced bank the
# feedback periods at tt ran 9.2, 5.2 and 0.07 ps long of the last one over 27-86 ns (prerun of the loop bench).
DCO_SETTLED = 65e-9
COSIM = spice.ROOT / "build/cosim/sulvo_cosim.so"

# d_cosim ports: vlnggen puts element 0 at a port's MSB.
DIN = ["sign", "dz", "early", "rstn", "cklogic"]
DOUT = ([f"c{i}" for i in range(8, -1, -1)] + ["restart", "fa", "lol", "lock"] + [f"df{i}" for i in range(6, -1, -1)]
        + [f"dc{i}" for i in range(4, -1, -1)] + [f"p{i}" for i in range(4, -1, -1)] + [f"f{i}" for i in range(7, -1, -1)])
WAVES = ["ckref", "ckfb", "fa", "lock", "coarse", "fine", "ckv", "ckdiv", "modulus", "dtc_coarse", "dtc_fine"]
PRESET_ORDER = ["fcw", "preset_coarse", "preset_fine", "preset_acc", "gain_taps", "fine_per_tap", "alpha_acq",
                "beta_acq", "alpha_trk", "beta_trk", "beta_trk_frac", "gear_cycles", "lam", "fa_enable", "kick_cycle",
                "kick_value"] + \
               [f"weight{k}" for k in range(logic_blocks.STAGES)]


def carry_bits(c):
    """Switch bits that toggle between coarse codes c and c + 1."""
    return bin(c ^ (c + 1)).count("1")


def pick_codes(name):
    """Preset codes for 812.5 MHz: a coarse code that reaches it with the fine code near mid-range and whose
    neighbours an aid step may reach flip few bits (a carry steps further and its off drains recover slowly)."""
    # Scan codes that only add bank bits: no drain recovery between them (the 7-code ascending scan spent
    # 150 of its 240 ns waiting for bits 6 to 8 to recover).
    scan = [(c, 128) for c in (0, 64, 192, 448, 511)]
    freq = dco.frequencies(scan, f"{name}_scan")
    codes = np.array([c for c, _ in scan])
    period = 1 / freq
    if not (freq.min() < F_TARGET < freq.max()):
        raise spice.SimError(f"812.5 MHz is outside the DCO's mid-fine range {freq.min()/1e6:.0f}-{freq.max()/1e6:.0f} MHz")
    # Period against coarse code bends (~5 ps from a line over the range): a quadratic through the three scan
    # codes nearest the target puts the guess within a code of the full scan's.
    k = int(np.clip(np.searchsorted(period, 1 / F_TARGET) - 1, 0, len(codes) - 3))
    fit = np.polyfit(codes[k:k + 3], period[k:k + 3], 2)
    roots = np.roots(fit - np.r_[0, 0, 1 / F_TARGET])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= codes[k] - 1) & (roots <= codes[k + 2] + 1)]
    guess = int(round(roots[0])) if len(roots) else int(round(np.interp(1 / F_TARGET, period, codes)))
    near = [c for c in range(guess - 2, guess + 3) if 2 <= c <= 509]
    # Fine 0 at the middle code first, the neighbours at mid fine, fine 255 at the middle code last: fine bits
    # only turn on (the old order, fine 0 and 255 after the neighbours, waited 100 ns for fine bit 7's drains).
    # The neighbours stay at mid fine: the fine bank's bow puts fine 128 ~1.5 ps off the line from 0 to 255.
    grid = [(guess, 0)] + [(c, 128) for c in near] + [(guess, 255)]
    freq = dco.frequencies(grid, f"{name}_near")
    mid = {c: 1 / f for (c, fine), f in zip(grid, freq) if fine == 128}
    kt = (1 / freq[-1] - 1 / freq[0]) / 255    # period per fine LSB, taken for the neighbours too
    if kt <= 0:
        raise spice.SimError(f"the DCO period does not rise with the fine code at coarse {guess}")
    choices = []
    for c in near:
        fine = 128 + (1 / F_TARGET - mid[c]) / kt
        if 32 <= fine <= 223:  # a quarter of the fine range left either way
            carries = max(carry_bits(c - 1), carry_bits(c)) + 0.5 * max(carry_bits(c - 2), carry_bits(c + 1))
            choices.append((carries, abs(fine - 128), c, int(round(fine))))
    if not choices:
        raise spice.SimError("no coarse code near 812.5 MHz leaves a quarter of the fine range either way")
    _, _, coarse, fine = min(choices)
    step = np.abs(np.diff([mid[c] for c in near])).mean() * F_TARGET  # coarse step as a share of the period
    return coarse, fine, kt, step, (grid, freq)


def dtc_gains(name):
    """Tap delay and fine LSB from a few codes of the DTC at this corner, and {code: delay} of those codes, the
    binary stages' taps (2^k, 0) among them for the stage weights."""
    codes = [(0, 0), (8, 0), (16, 0), (24, 0), (0, 64), (0, 127), (16, 64), (1, 0), (2, 0), (4, 0)]
    d = dtc.delays(codes, name)
    tap = np.polyfit([0, 8, 16, 24], d[:4], 1)[0]
    lsb = (d[5] - d[0]) / 127
    if tap <= 0 or lsb <= 0:
        raise spice.SimError(f"DTC delay does not rise with code: tap {tap:.3g} s, fine LSB {lsb:.3g} s")
    return tap, lsb, dict(zip(codes, d))


# The model comparison's DTC table: every tap the loop reaches at fine 0 and the fine stage's binary weights at
# tap 0, beside the codes of dtc_gains (the binary stages miss 2^k taps by up to 13 ps, which taps 0, 8, 16, 24
# alone interpolate over). The loop's largest coarse code is one DCO period over the tap (dtc_map: delay = residue
# x gain_taps, residue < 1): REACH_MARGIN taps above it cover the gain's and the stages' errors.
TABLE_FINE_CODES = [(0, 2 ** j) for j in range(6)] + [(0, 96)]
REACH_MARGIN = 3


def reach(tap):
    """Highest coarse code the loop at 812.5 MHz reaches, with margin, for a tap delay tap (s)."""
    if not tap > 0:
        raise ValueError(f"tap delay {tap!r} s is not positive")
    return min(31, int(np.ceil(1 / F_TARGET / tap)) + REACH_MARGIN)


def table_codes(tap, measured):
    """Codes of the comparison's table not among measured: taps 0..reach(tap) at fine 0, the fine codes."""
    wanted = [(dc, 0) for dc in range(reach(tap) + 1)] + TABLE_FINE_CODES
    return [c for c in wanted if c not in measured]


def dtc_table(name, codes):
    """{code: delay} of codes, one PWL-stepped DTC transient at this corner."""
    return dict(zip(codes, dtc.delays(codes, name)))


def write_preset(folder, settings):
    values = {k: getattr(settings, k, 0) for k in PRESET_ORDER[:-logic_blocks.STAGES]}
    values |= {f"weight{k}": w for k, w in enumerate(settings.stage_weights)}
    values["kick_value"] &= (1 << 21) - 1
    values["kick_cycle"] &= 0xFFFF   # -1: no step (ffff)
    (Path(folder) / "preset.hex").write_text("".join(f"{values[k]:x}\n" for k in PRESET_ORDER))


def reference(t_ref0, t_stop, t_clear=()):
    """PWL of the 50 MHz reference (1 ns edges, 50 % duty) from LEAD cycles before edge 0 to t_stop, with an
    early pulse at each time of t_clear: the dead-zone detector's PFD must see a reference edge before each
    feedback edge, or it pairs every feedback edge with the next reference edge from then on."""
    points = [(0.0, 0.0)]
    for t in t_clear:
        points += [(t - 0.5e-9, 0.0), (t + 0.5e-9, 1.0), (t + 2.5e-9, 1.0), (t + 3.5e-9, 0.0)]
    t = t_ref0 - LEAD * T_REF
    while t < t_stop:
        points += [(t - 0.5e-9, 0.0), (t + 0.5e-9, 1.0), (t + 9.5e-9, 1.0), (t + 10.5e-9, 0.0)]
        t += T_REF
    return "pwl(" + " ".join(f"{time:.6e} {level * spice.vdd():g}" for time, level in points) + ")"


# tt's transistor runs' top (bench code): sulvo_analog's loop blocks, every one transistors, with the output path
# (corrector, post-divider, output buffer), which only loads the DCO's buffered ckv, replaced by that load: a MIM
# of the corrector's input capacitance measured in the whole top. Its input drew 16.75 fC on each ckv rise and
# 16.82 fC on each fall (9.3 fF at 1.8 V) over 79 periods of a tt open-loop run at the presets (101/51) with every
# block; the MIM, 2 x 2 um, is 9.2 fF at tt (cap corners: 11.2 fF high, 7.5 fF low). Against the corrector alone
# as the load (sense on its own output, as the DCO bench has it) the same run's feedback edges moved <= 1.5 ps and
# its divider periods <= 9 ppm. Without the post-divider and buffer every time step sits at the T/50 cap (their
# edges had forced 3 % rejected steps): 17 % fewer Newton iterations, and the open-loop DCO at the presets reads
# about 280 ppm slower, a shift of the integration, not of the load (the loop note).
OUTPUT_PATH = ("xdcc ", "xpostdiv ", "xoutbuf ", "cw_ckdcc ", "cw_ckpd ")
OUTPUT_LOAD = "xload_out ckv vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ the corrector's input, measured: 9.3 fF at tt"
TRANSISTOR_TOP = "sulvo_loop"   # tt's transistor runs
# The corners' runs from lock keep the whole top: on sulvo_loop the ss_cold run's model comparison read 33.3 %
# against 3.5 % (its 18 cycles judge the step's settling by whole 20 ns cycles; the loop note).
WHOLE_TOP = "sulvo_analog"
STANDIN_TOP = "sulvo_analog_standin"
# Time step cap, in DCO periods: T/50 where the ring is transistors (its frequency needs 50 steps a cycle). The
# stand-in's d_osc keeps its phase exact at any step, but the DTC's delays move with it (the stand-in's limit cycle
# 16-17 -> 24-25 ps RMS at T/25). tt's tracking chain takes T/25 (its stand-in runs 33 % less CPU; the tracking run
# starts 2.3 ps off and its rows hold); the corners keep T/50, as their transistor run then started 5.7 ps off and
# its model comparison read 19.7 % against 3.6 (row 20 %; the loop note).
STEPS_PER_PERIOD = 50
STANDIN_STEPS_PER_PERIOD = {"tt": 25}


def loop_top():
    """Text of sulvo_loop: circuits/sulvo_analog.spice without the output path and its ports (s0, s1, clk_out),
    OUTPUT_LOAD on ckv in its place."""
    lines = (spice.ROOT / "circuits/sulvo_analog.spice").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(OUTPUT_PATH + ("* ",))]   # its own opening comment too
    text = "\n".join(["* sulvo_loop (loop bench): sulvo_analog without the output path, its measured load on ckv in "
                      "its place"] + kept)
    ports = ((".subckt sulvo_analog ", ".subckt sulvo_loop "), (" s0 s1 restart", " restart"),
             (" ckfb clk_out vdd vss", " ckfb vdd vss"))
    dropped = [line for line in lines if line.startswith(OUTPUT_PATH)]
    if len(dropped) != len(OUTPUT_PATH) or any(text.count(old) != 1 for old, _ in ports):
        raise spice.SimError("circuits/sulvo_analog.spice: its output path or ports are not the ones sulvo_loop takes out")
    for old, new in ports:
        text = text.replace(old, new)
    return text.replace("\n.ends", f"\n{OUTPUT_LOAD}\n.ends")


def deck(t_ref0, t_stop, t_release, reset_held=False, top=TRANSISTOR_TOP, t_clear=()):
    """The analog loop, the logic in d_cosim, the reference from 50 ohm with 1 ns edges. top: TRANSISTOR_TOP (every
    loop block transistors, the output path as its load), STANDIN_TOP (standin.spice in the run's folder) or
    sulvo_analog (the whole top, output path and its 200 fF pad load included)."""
    t_dco, half = 1 / F_TARGET, spice.vdd() / 2
    t_max = t_dco / (STANDIN_STEPS_PER_PERIOD.get(spice.corner(), STEPS_PER_PERIOD) if top == STANDIN_TOP
                     else STEPS_PER_PERIOD)
    release = f"pwl(0 0 {t_stop:.4e} 0)" if reset_held else f"pwl(0 0 {t_release:.4e} 0 {t_release + 100e-12:.4e} {{vdd}})"
    din = " ".join(f"d_{n}" for n in DIN)
    dout = " ".join(f"d_{n}" for n in DOUT)
    ports = " ".join([f"c{i}" for i in range(9)] + [f"f{i}" for i in range(8)] + [f"p{i}" for i in range(5)]
                     + [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(7)])
    if top == TRANSISTOR_TOP:
        extra, instance = loop_top(), f"xtop ref_in {ports} restart ckref cklogic early dz_out dz_sign ckv ckdiv ckfb vdd 0 {top}"
    else:
        # the post-divider select at /1 (s1 s0 = 00) and the pad's load on clk_out
        extra = '.include "standin.spice"' if top == STANDIN_TOP else ""
        instance = (f"xtop ref_in {ports} s0 s1 restart ckref cklogic early dz_out dz_sign ckv ckdiv ckfb clk_out vdd 0 "
                    f"{top}\ncload clk_out 0 200f\nvs0 s0 0 0\nvs1 s1 0 0")
    return f"""{spice.preamble("circuits/sulvo_analog.spice")}
{extra}
* The supply ramps up over 5 ns from 0 V: every node starts from the all-off operating point and the ring
* starts on the ramp (an .ic on one ring node left the drawn DCO at a non-physical point with no oscillation).
vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})
vref ref_src 0 {reference(t_ref0, t_stop, t_clear)}
rref ref_src ref_in 50
cpad ref_in 0 1p
{instance}
vrst rstn 0 {release}
aadc [dz_sign dz_out early rstn cklogic] [{din}] adc1
alogic [{din}] [{dout}] logic
adac [{dout}] [{" ".join(DOUT)}] dac1
.model adc1 adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="{COSIM}" delay=500p)
* KLU: the default solver found no operating point for the whole loop. The relaxed tolerances cut Newton
* iterations by 28 %; against reltol 1e-3 they moved the DCO's edges by up to 1.5 ps over its first 8 cycles.
* bypass: a device whose terminal voltages and currents moved less than those tolerances keeps its last
* evaluation (most of the DTC, divider and detectors sit still between edges): 26 % less load time a
* Newton iteration, the same time points, the DCO period within 0.01 ps.
.option klu reltol=2e-3 vntol=1e-4 abstol=1e-10 bypass=1
.save v(ckref) v(ckfb) v(fa) v(lock) v(ckv) v(ckdiv) {" ".join(f"v({b}{i})" for b, n in (("c", 9), ("f", 8), ("p", 5), ("dc", 5), ("df", 7)) for i in range(n))}
.tran {t_dco / 50:.4e} {t_stop:.4e} 0 {t_max:.4e}
.control
set wr_singlescale
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices (the bridges and d_cosim): 7 is what every
* block bench that set the presets ran with, and it leaves the step at the T/50 cap (25 % fewer points,
* a tenth of the rejected ones; DCO period moved 0.09 ps against trtol 1)
set xtrtol=7
run
rusage all
let coarse = {" + ".join(f"(v(c{i}) gt {half})*{2**i}" for i in range(9))}
let fine = {" + ".join(f"(v(f{i}) gt {half})*{2**i}" for i in range(8))}
let modulus = {" + ".join(f"(v(p{i}) gt {half})*{2**i}" for i in range(5))}
let dtc_coarse = {" + ".join(f"(v(dc{i}) gt {half})*{2**i}" for i in range(5))}
let dtc_fine = {" + ".join(f"(v(df{i}) gt {half})*{2**i}" for i in range(7))}
wrdata loop.txt v(ckref) v(ckfb) v(fa) v(lock) coarse fine v(ckv) v(ckdiv) modulus dtc_coarse dtc_fine
.endc
"""


def run_cost(log, t_stop):
    """ngspice's own account of a transient (rusage): ms per accepted time point, points per ns, minutes."""
    keys = {"tran_s": "Transient analysis time", "accepted": "Accepted timepoints",
            "rejected": "Rejected timepoints", "iterations": "Transient iterations", "load_s": "Transient load time"}
    found = {k: spice.measure(log, text) for k, text in keys.items()}
    if None in found.values() or not found["accepted"]:
        raise spice.SimError(f"no rusage account in the log: {found}")
    return {"ms_per_point": found["tran_s"] / found["accepted"] * 1e3, "points_per_ns": found["accepted"] / (t_stop * 1e9),
            "rejected_pct": 100 * found["rejected"] / (found["accepted"] + found["rejected"]),
            "iterations_per_point": found["iterations"] / found["accepted"],
            "load_pct": 100 * found["load_s"] / found["tran_s"], "minutes": found["tran_s"] / 60}


def run_loop(name, settings, t_ref0, cycles, reset_held=False, minutes=110, top=TRANSISTOR_TOP, t_clear=()):
    folder = spice.folder()
    write_preset(folder, settings)
    t_stop = t_ref0 + (cycles + 0.8) * T_REF  # room to read the aid flag after the last edge
    text = deck(t_ref0, t_stop, t_ref0 - 5e-9, reset_held, top, t_clear).replace("loop.txt", f"{name}.txt")
    start = time.monotonic()
    log = spice.run(name, text, minutes)
    spice.figure(f"{name}_wall_min", (time.monotonic() - start) / 60)
    for key, value in run_cost(log, t_stop).items():
        spice.figure(f"{name}_{key}", value)
    t, w = spice.waves(folder / f"{name}.txt", WAVES)
    return t, w, log


def open_loop(prefix, settings, top, cycles=3.2):
    """Open loop with the logic held in reset at the preset codes from the earliest edge 0, cycles long: its
    waves (t, w). To 168 ns at 3.2 cycles: three feedback edges after DCO_SETTLED wherever the first one falls."""
    t, w, _ = run_loop(f"{prefix}prerun", settings, FIRST_EDGE, cycles, reset_held=True, top=top)
    return t, w


def place_reference(prefix, waves, centre, start_error, settled=DCO_SETTLED, spread_max=SPREAD_MAX):
    """Where the feedback edges of an open-loop run (open_loop's waves) fall. Returns the time of reference edge 0
    that puts feedback edge 1 start_error late of the window centre, the clearing pulses the dead-zone PFD needs,
    the DCO's error at the held codes (ppm) and the run's feedback edges. The first three feedback edges after
    `settled` whose divider periods agree are the ones used."""
    vdd = spice.vdd()
    t, w = waves
    refbuf_delay = measure.crossings(t, w["ckref"], vdd / 2, "rise")[0] - (FIRST_EDGE - LEAD * T_REF)
    fb_all = measure.crossings(t, w["ckfb"], vdd / 2, "rise")
    div_all = measure.crossings(t, w["ckdiv"], vdd / 2, "rise")
    # Preset codes held: every division cycle of the DCO must be alike. Judged on ckdiv, ahead of the retime
    # and DTC: at ff_hot the DTC path's delay alternated by 2.9 ps between cycles while ckdiv's periods
    # spread 0.8 ps (a development run at preset codes 190/175).
    spreads = []
    for k in np.nonzero(fb_all > settled)[0]:
        fb = fb_all[k:]
        div = div_all[div_all > fb[0] - 0.5 * T_REF][:3]
        if len(fb) < 3 or len(div) < 3:
            break
        spreads.append(np.ptp(np.diff(div)))
        if spreads[-1] <= spread_max:
            break
    if not spreads or spreads[-1] > spread_max:
        raise spice.SimError(f"{prefix}prerun: no three feedback edges after {settled * 1e9:.0f} ns with "
                             f"divider periods within {spread_max * 1e12:.0f} ps (spreads "
                             f"{np.round(np.array(spreads) * 1e12, 1)} ps)")
    spice.figure(f"{prefix}dco_settled_ns", fb[0] * 1e9)
    spice.figure(f"{prefix}feedback_spread_ps", np.ptp(np.diff(fb[:3])) * 1e12)
    # Reference edge 1 lands start_error before feedback edge fb[0] (feedback late by start_error once the
    # modulator runs: edge 0 also carries the preset cycle's quarter period), moved by the held divider
    # periods' drift so that start_error falls on the first edge the logic reads, MAP_EDGES later.
    held_drift = model.MAP_EDGES * (T_REF - (fb[1] - fb[0]))
    t_ref0 = fb[0] - start_error - centre - T_REF - refbuf_delay - held_drift
    while True:
        while t_ref0 < FIRST_EDGE:
            t_ref0 += fb[1] - fb[0]
        # Start-up feedback edges before the first reference edge leave the dead-zone PFD holding DN, and it
        # would pair every feedback edge with the next reference edge. Its flops ignore a second edge while
        # set, so one reference pulse after the last start-up edge clears it, whatever the burst left
        # (the same edges fall in the closed-loop run, which starts from the same state).
        first = t_ref0 - LEAD * T_REF
        stray = fb_all[fb_all < first + refbuf_delay + 0.3e-9]
        t_clear = [max(stray[-1] - refbuf_delay + 0.8e-9, SUPPLY_RAMP + 1e-9)] if len(stray) else []
        if not t_clear or t_clear[0] + 5e-9 <= first:  # the pulse ends 1.5 ns before the first edge's rise
            break
        t_ref0 += fb[1] - fb[0]
    spice.figure(f"{prefix}ref_phase_ns", t_ref0 * 1e9)
    spice.figure(f"{prefix}refbuf_delay_ps", refbuf_delay * 1e12)
    spice.figure(f"{prefix}startup_feedback_edges", len(stray))
    spice.figure(f"{prefix}clearing_pulses", len(t_clear))
    # The held codes against 812.5 MHz: the divider counts 16 while the logic is in reset
    dco_ppm = (16 / np.mean(np.diff(div)) / F_TARGET - 1) * 1e6
    spice.figure(f"{prefix}open_loop_dco_ppm", dco_ppm)
    return t_ref0, t_clear, dco_ppm, fb_all


def closed_run(name, settings, t_ref0, t_clear, cycles, top):
    """A closed-loop run from reference edge 0 at t_ref0. Reference edges from edge 1 on (the modulator
    running), with the aid flag and fine code the logic set from each one's comparison; feedback edges;
    ckdiv edges from edge 0 on with the modulus the logic set for each divider cycle."""
    vdd = spice.vdd()
    t, w, _ = run_loop(name, settings, t_ref0, cycles, top=top, t_clear=t_clear)
    every = measure.crossings(t, w["ckref"], vdd / 2, "rise")
    every = every[(every > t_ref0 - 0.5 * T_REF) & (every < t[-1] - 13e-9)]  # edge 0 on
    acted = np.interp(every + 12e-9, t, w["fa"]) > vdd / 2  # fa_active of each edge's update
    fine = np.interp(every + 12e-9, t, w["fine"])
    # the p register takes p on ckdiv's rise; p changes half a reference cycle away from it
    div = measure.crossings(t, w["ckdiv"], vdd / 2, "rise")
    div = div[div > every[0] - 0.5 * T_REF]
    moduli = np.rint(np.interp(div[:-1] - 0.2e-9, t, w["modulus"])).astype(int)
    return dict(t=t, w=w, ref=every[1:], acted_all=acted, acted=acted[1:], fine=fine[1:],
                fb=measure.crossings(t, w["ckfb"], vdd / 2, "rise"), div=div, moduli=moduli,
                ckv=measure.crossings(t, w["ckv"], vdd / 2, "rise"), lock_flag=w["lock"][-1] > vdd / 2)


def settling_figures(prefix, run, tau, centre):
    """Lock, aid, frequency and count figures of a settling run (1.5 tau start, 0.5 tau step at KICK_CYCLE),
    printed with prefix; returns them and the phase error."""
    try:
        out, error = lockfig.figures(run["ref"], run["fb"], tau, centre, run["acted"], run["lock_flag"],
                                     KICK_CYCLE - 1 + model.MAP_EDGES, 0.5 * tau)
        # ckv periods in each divider cycle from edge 0 on, against the modulus the logic set for it
        counts, _ = lockfig.modulus_figures(run["div"], run["ckv"], run["moduli"])
    except ValueError as err:
        raise spice.SimError(f"{prefix}settling run: {err}") from None
    out["fa_actions"] = int(run["acted_all"].sum())  # edge 0's comparison is the first the aid acts on
    # Locked also needs the divider to count what the logic asks and the last 64 cycles to average N (one
    # ckv period of slack for where the window's ends fall).
    right_count = counts["ckv_count_errors"] == 0 and abs(counts["ckv_count_mean_last64"] - N_TARGET) <= 1 / 64
    out["locked"] = int(out["locked"] and right_count)
    np.savetxt(spice.folder() / f"{prefix}phase_error.txt", np.column_stack([run["ref"], error]))
    for key in ("locked", "fa_actions", "start_error_ps", "inside_last64", "aid_idle_last64", "lock_flag",
                "freq_fit_cycles"):
        spice.figure(prefix + key, out[key])
    for key, value in counts.items():
        spice.figure(prefix + key, value)
    spice.figure(f"{prefix}final_coarse", np.interp(run["ref"][-1], run["t"], run["w"]["coarse"]))
    spice.figure(f"{prefix}final_fine", np.interp(run["ref"][-1], run["t"], run["w"]["fine"]))
    for key in ("settle1_ns", "settle2_ns"):   # a step that never settled has no settling time: said, not printed
        if np.isfinite(out[key]):
            spice.figure(prefix + key, out[key])
        else:
            print(f"{prefix}{key}: the step did not settle within the run", flush=True)
    # With too few settled cycles there is no frequency error or residual: said, not printed, so the
    # lock_frequency row fails on its missing figure while the lock figures above still stand.
    for key in ("freq_error_ppm", "residual_ps_rms", "residual_ps_mean"):
        if np.isfinite(out[key]):
            spice.figure(prefix + key, out[key])
        else:
            print(f"{prefix}{key}: {out['freq_fit_cycles']} cycles after the second step's recovery, fewer than "
                  f"{lockfig.FIT_CYCLES}: no value", flush=True)
    return out, error


def with_table(presets):
    """(grid, freqs, table, window) with the DTC table's run, which ran beside the loop's, added to the table."""
    grid, freqs, table, win, beside = presets
    return grid, freqs, {**table, **beside.result()}, win


def share(future, make):
    """Set future to make()'s result, or to its error (raised here too), so that a chain waiting on it never hangs."""
    try:
        result = make()
    except BaseException as err:
        if future is not None:
            future.set_exception(err)
        raise
    if future is not None:
        future.set_result(result)
    return result


def whole_run(settings, tau, centre, top, presets, shared=None):
    """tt: the settling run with every block as transistors (the stand-in DCO in development runs), and the
    model from the same presets and first error against both its steps (model_agreement). presets: DCO grid,
    frequencies, DTC codes of the presets, window, and the future of the rest of the DTC table. shared: a future
    set to the open-loop run's waves, which the tracking chain starts from."""
    waves = share(shared, lambda: open_loop("", settings, top))
    t_ref0, t_clear, _, prerun_fb = place_reference("", waves, centre, 1.5 * tau)
    cycles = int(os.environ.get("SULVO_LOOP_CYCLES", CYCLES))  # shorter development runs
    run = closed_run("settle", settings, t_ref0, t_clear, cycles, top)
    out, error = settling_figures("", run, tau, centre)
    spice.say(f"# transistor_cycles: {TRANSISTOR_TOP}, every loop block transistors, the output path as its "
              "measured load on ckv (a 9.2 fF MIM)")
    spice.figure("transistor_cycles", out["cycles"] if top == TRANSISTOR_TOP else 0)
    agreement.model_agreement(settings, *with_table(presets), prerun_fb, DCO_SETTLED, (run["t"], run["w"]), run["ref"], error,
                              KICK_CYCLE - 1 + model.MAP_EDGES, spice.vdd(), spice.folder(), spice.figure)


def transistor_open_loop(prefix, settings, centre, start_error, top):
    """The open-loop run of a transistor run started in lock on top, placed: TRANSISTOR_PRERUN_CYCLES read from
    TRANSISTOR_SETTLED (place_reference's returns)."""
    waves = open_loop(prefix, settings, top, TRANSISTOR_PRERUN_CYCLES)
    return place_reference(prefix, waves, centre, start_error, TRANSISTOR_SETTLED, TRANSISTOR_SPREAD_MAX)


def half_bank_gain(grid, freqs, fine):
    """Period per fine LSB (s) over the half of the fine bank that holds fine (codes 0-128 or 128-255), from the
    DCO grid's middle code (pick_codes: fine 0, 128 and 255 there, taken for its neighbours too as K_T is); None
    where the grid lacks them. The bank bows ~1.5 ps off its end-to-end line (K_T): at tt its lower half gave
    82 fs a code and its upper 55 against K_T's 68, as the trims met (83.6 fs down from fine 60, 54 fs up from 48)."""
    periods = {(int(c), int(f)): 1 / freq for (c, f), freq in zip(grid, freqs)}
    ends = (0, 128) if fine <= 128 else (128, 255)
    middle = [c for c, f in periods if f == 0 and (c, 128) in periods and (c, 255) in periods]
    if len(middle) != 1:
        return None
    gain = (periods[(middle[0], ends[1])] - periods[(middle[0], ends[0])]) / (ends[1] - ends[0])
    return gain if gain > 0 else None


def lock_on_standin(prefix, settings, tau, centre, kt, top, trims=1, start=None, first_gain=None, **change):
    """The stand-in's settling run, then the registers and reference of a transistor run started in its lock:
    (1) settling with the DCO stand-in fitted at this corner (standin.spice in the run's folder: divider, DTC and
    detectors transistors, no output path); (2) the open-loop run on top, every block transistors, at run 1's settled codes
    (fine trimmed to the transistor DCO, up to trims times, each trim and its open-loop run from the last one's
    error) and phase. start: a future of the settling chain's open-loop run at the presets (tt), which gives the
    first trim, by first_gain (s a fine LSB; None: K_T), where run 1 settled at the preset coarse code. change:
    the transistor run's registers beside those codes. Figures printed with prefix. Returns run 1's figures, the
    transistor run's settings, reference edge 0, its clearing pulses and the open-loop run's feedback edges."""
    cycles = int(os.environ.get("SULVO_LOOP_CYCLES", STANDIN_CYCLES))  # shorter development runs
    t_ref0, t_clear, _, _ = place_reference(f"{prefix}standin_", open_loop(f"{prefix}standin_", settings, STANDIN_TOP),
                                            centre, 1.5 * tau)
    run = closed_run(f"{prefix}standin_settle", settings, t_ref0, t_clear, cycles, STANDIN_TOP)
    first, first_error = settling_figures(f"{prefix}standin_", run, tau, centre)

    # Run 2 from run 1's settled state: its last coarse code, the fine integral as the mean fine code over
    # the last settled cycles (the proportional step alternates about it), its settled phase
    coarse = int(round(np.interp(run["ref"][-1], run["t"], run["w"]["coarse"])))
    fine = int(round(np.mean(run["fine"][-lockfig.FIT_CYCLES:])))
    phase = float(np.mean(first_error[-lockfig.FIT_CYCLES:]))
    for key, value in (("standin_settled_coarse", coarse), ("standin_settled_fine", fine),
                       ("transistor_start_phase_ps", phase * 1e12)):
        spice.figure(prefix + key, value)
    from_presets = start is not None and coarse == settings.preset_coarse
    if from_presets:
        # The transistor DCO at the presets is the settling chain's open-loop run: held in reset, the logic puts
        # out the preset codes and DTC presets alone, which both register sets share. Its 3.2 cycles from
        # DCO_SETTLED give the first trim (the stand-in's fine code, 10 LSB off the transistor DCO's at tt, is left);
        # the open-loop run at the trimmed codes follows even for a zero trim, as the tracking comparison reads
        # the settled periods past TRANSISTOR_SETTLED. (At tt the DCO's drift between the two reads and the half
        # bank's gain error left the first trim 132 ppm off in the loop note's run; the second trim took it.)
        second = replace(settings, **change)
        t_ref0, t_clear, dco_ppm, prerun_fb = place_reference(f"{prefix}transistor_", start.result(), centre,
                                                              phase - centre)
    else:
        second = replace(settings, preset_coarse=coarse, preset_fine=fine, **change)
        t_ref0, t_clear, dco_ppm, prerun_fb = transistor_open_loop(f"{prefix}transistor_", second, centre,
                                                                   phase - centre, top)
    # The stand-in is fitted to the DCO bench's grid, and the transistor DCO in the loop deck ran 1207 ppm
    # slow of it at run 1's codes (ss_cold): started there, the run drifts 24 ps a cycle against a 20 ps
    # proportional step. In lock means at the transistor DCO's own codes for 812.5 MHz: fine moved by the
    # open-loop error over K_T, and the reference placed again at those codes.
    # A second trim steps by the fine gain the first one met on the transistor DCO (K_T from the DCO bench's fine 0
    # and 255 is an average over the bank; at tt the first trim of -12 LSB moved it 815 ppm, 1.26 times as far):
    # within half an LSB of 812.5 MHz the tracking step (1.5 LSB) holds the drift.
    period = lambda ppm: 1 / (F_TARGET * (1 + ppm * 1e-6))
    gain = first_gain if from_presets and first_gain else kt
    for k in range(trims):
        trim = int(round((1 / F_TARGET - period(dco_ppm)) / gain))
        if not trim and not (from_presets and k == 0):
            break
        fine = second.preset_fine + trim
        if not 0 <= fine <= 255:
            raise spice.SimError(f"{prefix}transistor run: fine {second.preset_fine} + {trim} for 812.5 MHz is outside "
                                 "the fine bank")
        second = replace(second, preset_fine=fine)
        before = dco_ppm
        t_ref0, t_clear, dco_ppm, prerun_fb = transistor_open_loop(f"{prefix}transistor_trim{k + 1 if k else ''}_",
                                                                   second, centre, phase - centre, top)
        if not trim:   # no step to measure the fine gain by: the next trim steps by the same gain
            continue
        gain = (period(dco_ppm) - period(before)) / trim
        if k + 1 < trims and not gain > 0:   # the next trim's step
            raise spice.SimError(f"{prefix}transistor run: the DCO's period did not rise with its fine code over the "
                                 f"trim ({before:.0f} -> {dco_ppm:.0f} ppm for {trim} LSB)")
    spice.figure(f"{prefix}transistor_preset_coarse", second.preset_coarse)
    spice.figure(f"{prefix}transistor_preset_fine", second.preset_fine)
    return first, second, t_ref0, t_clear, prerun_fb


def two_runs(settings, tau, centre, kt, presets):
    """Away from tt the whole transistor run passes 30 minutes, and two runs stand in its place (lock_on_standin):
    (1) settling on the DCO stand-in fitted at this corner; (2) reference cycles with every block as transistors
    from run 1's settled codes and phase, with a 0.5 tau step: the divider's counts and the bang-bang correction's
    sign."""
    kick = TRANSISTOR_KICK * tau
    # The aid is off in run 2, which judges the count and the bang-bang correction (run 1 judges the aid): edge 0,
    # the last cycle held in reset, carries the divider's quarter period of drift (N = 16 held against 16.25),
    # and at ff_hot (T/4 = 308 ps against tau_dz = 311 ps) that put it on the window's edge and set off the aid
    # at the release (loop-ff_hot development run: coarse 190 -> 189 at edge 0, the run thrown out of lock).
    first, second, t_ref0, t_clear, prerun_fb = lock_on_standin(
        "", settings, tau, centre, kt, WHOLE_TOP, kick_cycle=TRANSISTOR_KICK_CYCLE,
        kick_value=int(round(kick * F_TARGET * model.FRAC)), fa_enable=0)
    spice.figure("transistor_kick_cycle", TRANSISTOR_KICK_CYCLE)
    spice.figure("transistor_kick_ps", kick * 1e12)
    run = closed_run("transistor_run", second, t_ref0, t_clear, TRANSISTOR_CYCLES, WHOLE_TOP)
    # logic cycle j's step acts on feedback edge j + 2 + MAP_EDGES (index j + 1 + MAP_EDGES)
    kick_index = TRANSISTOR_KICK_CYCLE + 1 + model.MAP_EDGES
    held = model.MAP_EDGES
    try:
        error = measure.phase_error(run["ref"], run["fb"])
        corr = lockfig.correction_figures(error[held:], run["fine"][held:], run["acted"][held:], kick_index - held,
                                          kick, tau, centre, kt)
        counts, _ = lockfig.modulus_figures(run["div"], run["ckv"], run["moduli"], judged=len(run["moduli"]))
    except ValueError as err:
        raise spice.SimError(f"transistor run: {err}") from None
    np.savetxt(spice.folder() / "phase_error.txt", np.column_stack([run["ref"], error]))
    right_count = int(counts["ckv_count_errors"] == 0)
    for key, value in corr.items():
        if key != "cycles":   # printed once below, as the row's transistor_cycles
            spice.figure(f"transistor_{key}", value)
    for key in ("ckv_count_errors", "ckv_cycles_checked", "ckv_count_min", "ckv_count_max"):
        spice.figure(f"transistor_{key}", counts[key])
    spice.figure("transistor_right_count", right_count)

    print("# row figures: locked = standin_locked and transistor_right_count and transistor_correct; "
          "fa_actions, freq_error_ppm: the standin_settle run; transistor_cycles: the transistor_run run",
          flush=True)
    spice.figure("locked", int(first["locked"] and right_count and corr["correct"]))
    spice.figure("fa_actions", first["fa_actions"])
    if np.isfinite(first["freq_error_ppm"]):
        spice.figure("freq_error_ppm", first["freq_error_ppm"])
    else:
        print("freq_error_ppm: the standin_settle run has too few settled cycles: no value", flush=True)
    spice.figure("transistor_cycles", len(error))
    # The sampled model from run 2's presets and first error against its step (model_agreement row)
    agreement.model_agreement_kick(second, *with_table(presets), prerun_fb, TRANSISTOR_SETTLED, (run["t"], run["w"]),
                                   run["ref"], error, kick_index, spice.vdd(), spice.folder(), spice.figure)


def tracking_settings(**codes):
    """The registers of the tt tracking run beside the codes: the shipped tracking gains, and as the run's
    departures gear_cycles 0 (tracking from the second quiet filter step on, the least the register allows) and
    the acquisition gains at the tracking ones for the one step before it (beta_acq whole LSBs: 2 for 1.5), no
    phase step; the aid on as shipped."""
    ship = model.Settings()
    return dict(alpha_trk=ship.alpha_trk, beta_trk=ship.beta_trk, beta_trk_frac=ship.beta_trk_frac, gear_cycles=0,
                alpha_acq=ship.alpha_trk, beta_acq=max(1, round(model.tracking_step(ship))), kick_cycle=-1,
                kick_value=0, fa_enable=ship.fa_enable, **codes)


def tracking_run(settings, tau, centre, kt, presets, fit, start=None):
    """tt: the stand-in's lock (lock_on_standin, the stand-in fitted here; start: the future of the settling chain's
    open-loop run at the presets), then TRACKING_CYCLES reference cycles on every transistor from that lock at the
    tracking gains, against the sampled model from the same presets and first error. Runs in the run folder's
    tracking/ beside whole_run; figures prefixed tracking_."""
    with spice.subfolder("tracking") as where:
        (where / "standin.spice").write_text(standin.subcircuits(*fit))
        spice.figure("tracking_standin_fit_max_ps",
                     np.max(np.abs(standin.fit_residual(presets[0], presets[1], fit))) * 1e12)
        # the first trim from the presets by the gain of the fine bank's half that holds the preset code
        gain = half_bank_gain(presets[0], presets[1], settings.preset_fine)
        first, trk, t_ref0, t_clear, prerun_fb = lock_on_standin(
            "tracking_", settings, tau, centre, kt, TRANSISTOR_TOP, trims=2, start=start, first_gain=gain,
            **tracking_settings())
        for key, value in (("alpha_trk", trk.alpha_trk), ("beta_trk_lsb", model.tracking_step(trk)),
                           ("step_ps", model.tracking_step(trk) * N_TARGET * kt * 1e12),
                           ("gear_cycles", trk.gear_cycles), ("alpha_acq", trk.alpha_acq), ("beta_acq", trk.beta_acq)):
            spice.figure(f"tracking_{key}", value)
        run = closed_run("tracking_run", trk, t_ref0, t_clear, TRACKING_CYCLES, TRANSISTOR_TOP)
        tracking_figures(run, trk, tau, centre, presets, prerun_fb, where)


def tracking_figures(run, trk, tau, centre, presets, prerun_fb, where):
    """The tracking run's figures (closed_run's record run, registers trk) and the model's from the same presets
    and first error; the phase errors saved in the folder where."""
    held, first_step = model.MAP_EDGES, model.MAP_EDGES - 1
    acquire = (trk.alpha_acq, model.proportional(trk.beta_acq))
    track = (trk.alpha_trk, model.proportional(trk.beta_trk, trk.beta_trk_frac))
    try:
        error = measure.phase_error(run["ref"], run["fb"])
        out = lockfig.tracking_figures(error, run["acted_all"][1:], held, tau, centre)
        counts, _ = lockfig.modulus_figures(run["div"], run["ckv"], run["moduli"], judged=len(run["moduli"]))
        # the cycles at the tracking gains: bb_filter replayed on the run's fine codes from the preset, the
        # first step after the held edges at the acquisition registers, every later one at the tracking ones
        upd = agreement.update_delay(run["t"], run["w"]["coarse"], run["w"]["fine"], run["ref"])
        fine_after = np.interp(run["ref"][first_step:] + 0.5 * (upd + T_REF), run["t"], run["w"]["fine"])
        at_tracking = agreement.gear_updates(fine_after, [acquire] + [track] * (len(fine_after) - 1),
                                             trk.preset_fine) - 1
    except ValueError as err:
        raise spice.SimError(f"tracking run: {err}") from None
    np.savetxt(where / "tracking_phase_error.txt", np.column_stack([run["ref"], error]))
    # the updates at the tracking gains answer the comparisons of edges MAP_EDGES + 1 on: the judged cycles
    spice.figure("tracking_cycles", min(at_tracking, out["cycles"]))
    for key in ("inside_cycles", "outside_cycles", "fa_actions"):
        spice.figure(f"tracking_{key}", out[key])
    spice.figure("tracking_residual_ps_rms", out["residual_rms"] * 1e12)
    spice.figure("tracking_residual_ps_mean", out["residual_mean"] * 1e12)
    for key in ("ckv_count_errors", "ckv_cycles_checked"):
        spice.figure(f"tracking_{key}", counts[key])
    # The sampled model from the same presets and first error, its blocks measured on this run and its
    # open-loop run (tt_blocks), the gear known from the registers
    gears = np.arange(len(run["ref"])) >= held
    grid, freqs, table, window = with_table(presets)
    try:
        # the DCO at the presets from the mean open-loop period: one period scatters by ~80 ppm, which drifts the
        # model ~1.6 ps a cycle against the tracking integral's 0.06 ps a cycle per cycle
        blocks, measured = agreement.tt_blocks(trk, grid, freqs, table, window, prerun_fb, TRANSISTOR_SETTLED,
                                               (run["t"], run["w"]), run["ref"], error, spice.vdd(), T_REF, gears,
                                               average_period=True)
        transistor, modelled, mrun, start = agreement.compare_tracking(blocks, trk, error, held)
    except ValueError as err:
        spice.say(f"tracking_model_residual_ps_rms: no comparison: {err}")
        return
    np.savetxt(where / "tracking_model_phase_error.txt",
               np.column_stack([run["ref"], error, mrun["error"][1:len(error) + 1]]))
    for key, scale in (("preset_period", 1e12), ("update_delay", 1e9), ("retime_lag", 1e12), ("bbpd_zero_loop", 1e12),
                       ("detector_shift", 1e12), ("period_offset", 1e12)):
        spice.figure(f"tracking_model_{key}_{'ns' if scale == 1e9 else 'ps'}", measured[key] * scale)
    spice.figure("tracking_model_dtc_scale", measured["dtc_scale"])
    spice.figure("tracking_model_bbpd_wrong_side", measured["bbpd_wrong_side"])
    # the codes with a zero of their own, and the farthest one's distance from the pooled zero
    spice.figure("tracking_model_bbpd_code_zeros", len(measured["bbpd_code_zero"]))
    shifts = [abs(z - measured["bbpd_zero_loop"]) for z in measured["bbpd_code_zero"].values()]
    spice.figure("tracking_model_bbpd_code_shift_ps", max(shifts, default=0.0) * 1e12)
    spice.figure("tracking_model_start_phase_ps", start * 1e12)
    spice.figure("tracking_model_fa_actions", int(mrun["fa"].sum()))
    spice.figure("tracking_model_residual_ps_rms", modelled[0] * 1e12)
    spice.figure("tracking_model_residual_ps_mean", modelled[1] * 1e12)
    spice.figure("tracking_rms_difference_ps", (modelled[0] - transistor[0]) * 1e12)
    spice.figure("tracking_mean_difference_ps", (modelled[1] - transistor[1]) * 1e12)


# decks(): the decks that follow an earlier run's result take this corner's values of a bench run ("run"): presets
# and gains (codes, K_T, tap, fine LSB, tau_dz, window centre, stage weights), the stand-in's fit (t0, tc, tf), each
# closed run's reference edge 0 and clearing pulse, the stand-in's lock (codes, phase) and the transistor run's
# trimmed fine code. Their runs: doc/notes/loop.md, Nominal deck values.
NOMINAL = {
    "tt": dict(run="a development run of the bench at tt (doc/notes/loop.md)", codes=(101, 51), kt=68.4141e-15, tap=106.661e-12, lsb=1.54277e-12, tau=386.4e-12, centre=1.84615e-12,
               weights=(0x44a, 0x86d, 0x1112, 0x2359, 0x44be), fit=(0.701903e-9, 5.195200e-12, 6.845654e-14),
               settle=(109.4181e-9, 13.1931e-9), standin=(103.250e-9, 8.8356e-9), lock=(101, 60, -14.6453e-12),
               trimmed=47, closed=(129.657e-9, 32.8989e-9)),
    "ss_cold": dict(run="a clean-clone CI run (doc/notes/loop.md)", codes=(33, 78), kt=86.4097e-15, tap=164.431e-12, lsb=2.77768e-12, tau=480.625e-12,
                    centre=-2.34937e-12, weights=(0x39b, 0x72a, 0xe9a, 0x1e3c, 0x3acd),
                    fit=(0.929981e-9, 8.892019e-12, 8.646303e-14), standin=(95.0446e-9, 9.7573e-9),
                    lock=(33, 85, -36.0937e-12), trimmed=69, closed=(136.8936e-9, 40.1182e-9)),
    "ff_hot": dict(run="a clean-clone CI run (doc/notes/loop.md)", codes=(189, 220), kt=61.3483e-15, tap=76.5597e-12, lsb=0.90384e-12, tau=305.655e-12,
                   centre=6.99863e-12, weights=(0x50f, 0xa26, 0x14c3, 0x2b29, 0x5445),
                   fit=(0.646489e-9, 3.019985e-12, 6.136189e-14), standin=(98.2186e-9, 6.2488e-9),
                   lock=(189, 220, 0.406859e-12), trimmed=216, closed=(143.7233e-9, 46.9736e-9)),
}
SCAN = [(c, 128) for c in (0, 64, 192, 448, 511)]   # pick_codes' scan
DTC_CODES = [(0, 0), (8, 0), (16, 0), (24, 0), (0, 64), (0, 127), (16, 64), (1, 0), (2, 0), (4, 0)]   # dtc_gains'


def loop_deck(name, settings, t_ref0, cycles, reset_held=False, top=TRANSISTOR_TOP, t_clear=()):
    """One loop run's deck as run_loop writes it (name, text), preset.hex in the folder beside it."""
    write_preset(spice.folder(), settings)
    t_stop = t_ref0 + (cycles + 0.8) * T_REF
    return name, deck(t_ref0, t_stop, t_ref0 - 5e-9, reset_held, top, t_clear).replace("loop.txt", f"{name}.txt")


def decks():
    """Every deck main() runs at this corner, in its order; each loop run in a sub-folder of its own with its
    preset.hex (and standin.spice), as the logic reads its registers from the run's folder. The decks that follow
    an earlier run take NOMINAL's values, said on their first line (the tracking chain's second trim, which
    follows only a trim that missed, is left out)."""
    corner = spice.corner()
    nominal = NOMINAL.get(corner, NOMINAL["tt"])
    said = f"* nominal, not from the runs before it: {nominal['run']} at {corner if corner in NOMINAL else 'tt'}"
    coarse, fine = nominal["codes"]
    yield "dco_scan", dco.deck(SCAN, "dco_scan")[0]
    near = [(coarse, 0)] + [(c, 128) for c in range(coarse - 2, coarse + 3) if 2 <= c <= 509] + [(coarse, 255)]
    yield "dco_near", f"{said} (the middle code {coarse})\n" + dco.deck(near, "dco_near")[0]
    yield "dtc", dtc._deck(DTC_CODES, "dtc.dat")
    yield "detector_coarse", detector.deck(np.r_[np.zeros(detector.WARMUP), detector.coarse_offsets()], spice.vdd(),
                                           "detector_coarse.dat")
    tau, centre = nominal["tau"], nominal["centre"]
    fine_pass = detector.fine_offsets(detector.bracket_fill((-20e-12, 5e-12)), centre - tau, centre + tau)
    yield "detector_fine", (f"{said} (window {(centre - tau) * 1e12:.1f} to {(centre + tau) * 1e12:.1f} ps, BBPD "
                            "bracket -20 to 5 ps, source offsets as wanted)\n"
                            + detector.deck(np.r_[np.zeros(detector.WARMUP), fine_pass], spice.vdd(), "detector_fine.dat"))
    yield "dtc_table", f"{said} (tap {nominal['tap'] * 1e12:.3f} ps)\n" + dtc._deck(
        table_codes(nominal["tap"], DTC_CODES), "dtc_table.dat")
    settings = design(coarse, fine, nominal["kt"], nominal["tap"], nominal["lsb"], tau, weights=nominal["weights"])
    lock_coarse, lock_fine, phase = nominal["lock"]
    if corner == "tt":
        with spice.subfolder("prerun"):
            yield loop_deck("prerun", settings, FIRST_EDGE, 3.2, reset_held=True)
        with spice.subfolder("settle"):
            t_ref0, t_clear = nominal["settle"]
            name, text = loop_deck("settle", settings, t_ref0, CYCLES, t_clear=[t_clear])
            yield name, f"{said}\n{text}"
        prefix, trimmed = "tracking_", replace(settings, preset_fine=nominal["trimmed"], **tracking_settings())
        last, cycles = "tracking_transistor_trim_prerun", TRACKING_CYCLES
    else:
        prefix = ""
        trimmed = replace(settings, preset_coarse=lock_coarse, preset_fine=nominal["trimmed"],
                          kick_cycle=TRANSISTOR_KICK_CYCLE, fa_enable=0,
                          kick_value=int(round(TRANSISTOR_KICK * tau * F_TARGET * model.FRAC)))
        last, cycles = "transistor_trim_prerun", TRANSISTOR_CYCLES
    standin_text = standin.subcircuits(*nominal["fit"])
    for name, top, run in ((f"{prefix}standin_prerun", STANDIN_TOP, None), (f"{prefix}standin_settle", STANDIN_TOP,
                                                                          nominal["standin"])):
        with spice.subfolder(name) as where:
            (where / "standin.spice").write_text(standin_text)
            if run is None:
                yield loop_deck(name, settings, FIRST_EDGE, 3.2, reset_held=True, top=top)
            else:
                deck_name, text = loop_deck(name, settings, run[0], STANDIN_CYCLES, top=top, t_clear=[run[1]])
                yield deck_name, f"{said}\n{text}"
    top = TRANSISTOR_TOP if corner == "tt" else WHOLE_TOP
    if corner != "tt":   # the open-loop run at the stand-in's lock (tt: the settling chain's run at the presets)
        with spice.subfolder("transistor_prerun"):
            name, text = loop_deck("transistor_prerun", replace(trimmed, preset_fine=lock_fine), FIRST_EDGE,
                                   TRANSISTOR_PRERUN_CYCLES, reset_held=True, top=top)
            yield name, f"{said} (the stand-in's lock {lock_coarse}/{lock_fine})\n{text}"
    with spice.subfolder(f"{prefix}transistor_trim_prerun"):
        name, text = loop_deck(last, trimmed, FIRST_EDGE, TRANSISTOR_PRERUN_CYCLES, reset_held=True, top=top)
        yield name, f"{said} (fine trimmed to {nominal['trimmed']})\n{text}"
    run_name = "tracking_run" if corner == "tt" else "transistor_run"
    with spice.subfolder(run_name):
        t_ref0, t_clear = nominal["closed"]
        name, text = loop_deck(run_name, trimmed, t_ref0, cycles, top=top, t_clear=[t_clear])
        yield name, f"{said} (start phase {phase * 1e12:.1f} ps from the stand-in's lock)\n{text}"


def main():
    if not COSIM.exists():
        raise spice.SimError(f"{COSIM} is missing: run make cosim")
    spice.NICE = 5   # the longest chain of ngspice runs: the other benches' decks yield to it, it to the flow
    start = time.monotonic()
    # three independent block runs, one ngspice thread each (fewer for development runs beside another); the
    # rest of the DTC table, which only the model comparison reads, runs beside the loop's own runs
    with ThreadPoolExecutor(int(os.environ.get("SULVO_LOOP_JOBS", 3))) as pool:
        dco_job, dtc_job = pool.submit(pick_codes, "dco"), pool.submit(dtc_gains, "dtc")
        window_job = pool.submit(detector.dead_zone, "detector")
        (coarse, fine, kt, step, (grid, freqs)), (tap, lsb, codes), win = dco_job.result(), dtc_job.result(), window_job.result()
        spice.figure("presets_wall_min", (time.monotonic() - start) / 60)
        table_job = pool.submit(dtc_table, "dtc_table", table_codes(tap, codes))
        spice.figure("dtc_table_reach", reach(tap))
        presets = (grid, freqs, codes, win, table_job)
        tau, centre = win["tau_dz"], 0.5 * (win["dz_lo"] + win["dz_hi"])
        # LMS off in d_cosim: stage weights preset from this run's taps 1, 2, 4, 8, 16 (dtc_gains)
        settings = design(coarse, fine, kt, tap, lsb, tau, weights=stage_weights(codes, lsb))
        for key, value in (("preset_coarse", coarse), ("preset_fine", fine), ("kt_fs", kt * 1e15),
                           ("coarse_step_pct", step * 100), ("tap_ps", tap * 1e12), ("fine_lsb_ps", lsb * 1e12),
                           ("tau_dz_ps", tau * 1e12), ("dz_centre_ps", centre * 1e12), ("beta", settings.beta_acq),
                           ("alpha", settings.alpha_acq), ("lambda_ps", settings.lam / model.FRAC / F_TARGET * 1e12)):
            spice.figure(key, value)
        fit = standin.fit_period(grid, freqs)
        if spice.corner() == "tt":
            top = TRANSISTOR_TOP
            if os.environ.get("SULVO_LOOP_STANDIN") == "1":  # development runs only
                (spice.folder() / "standin.spice").write_text(standin.subcircuits(*fit))
                top = STANDIN_TOP
            # the tracking run beside the settling run, in its own thread and sub-folder, from the settling chain's
            # open-loop run at the presets (the longer chain at tt: design notes)
            shared = Future() if top == TRANSISTOR_TOP else None
            tracking_job = pool.submit(tracking_run, settings, tau, centre, kt, presets, fit, shared)
            if os.environ.get("SULVO_LOOP_TRACKING_ONLY") == "1":  # development runs only: the tracking run alone
                share(shared, lambda: open_loop("", settings, top))
            else:
                whole_run(settings, tau, centre, top, presets, shared)
            tracking_job.result()
            return
        (spice.folder() / "standin.spice").write_text(standin.subcircuits(*fit))
        residual = standin.fit_residual(grid, freqs, fit)
        spice.figure("standin_fit_max_ps", np.max(np.abs(residual)) * 1e12)
        two_runs(settings, tau, centre, kt, presets)


if __name__ == "__main__":
    main()
