"""Sweep of the aid and bang-bang settings in the sampled model (model/loop.py) at 812.5 MHz: coarse step, dead-zone
half-width, DCO fine gain against the one the settings were designed for, start phase error, and the aid's jump.
A case passes when the loop is locked by cycle 125 and stays so, inside the window from then on."""

import argparse
import dataclasses
import itertools

import numpy as np

from model import loop
from model.presets import F_TARGET, N_TARGET, design

CYCLES = 125
COARSE_STEPS = (0.002, 0.004, 0.006, 0.008, 0.010)   # share of the period a coarse code moves
TAUS = (250e-12, 350e-12, 450e-12, 600e-12)          # dead-zone half-width
KT_RATIOS = (0.6, 0.8, 1.0, 1.3, 1.6)                # DCO fine gain over the one the settings assume
STARTS = (-3.0, -2.5, -2.0, -1.5, -1.0, 1.0, 1.5, 2.0, 2.5)   # start error, in tau
JUMPS = (1.0, 0.5)                                   # aid jump lambda1 * T_DCO, in tau
TAP = 60e-12
FINE_PER_TAP = 24
COARSE0, FINE0 = 256, 128


def blocks(step, tau, kt):
    """DCO period linear in its codes, at 812.5 MHz at the presets; DTC of ideal taps and fine LSBs."""
    t0 = 1 / F_TARGET
    return loop.Blocks(period=lambda c, f: t0 * (1 + step * (c - COARSE0)) + kt * (f - FINE0),
                       dtc_delay=lambda dc, df: dc * TAP + df * TAP / FINE_PER_TAP, tau_dz=tau)


def case(step, tau, kt_ratio, start, jump):
    t0 = 1 / F_TARGET
    kt_design = 2 * step * t0 / 255          # coarse step = half the fine range
    settings = design(COARSE0, FINE0, kt_design, TAP, TAP / FINE_PER_TAP, tau)
    settings = dataclasses.replace(settings, lam=int(round(jump * tau / t0 * loop.FRAC)), kick_cycle=-1)
    # the start error on the first edge the logic reads: the held edges before it drift by N = 16 against 16.25
    held_drift = loop.MAP_EDGES * (N_TARGET - 16) * t0
    run = loop.simulate(blocks(step, tau, kt_ratio * kt_design), settings, CYCLES,
                        start_phase=start * tau + held_drift)
    first_lock = int(np.argmax(run.locked)) if run.locked.any() else None
    held = first_lock is not None and run.locked[first_lock:].all()
    inside = np.abs(run.error) <= tau
    settle = next((k for k in range(CYCLES) if inside[k:].all()), None)
    return {"passed": bool(held and settle is not None), "lock": first_lock, "settle": settle,
            "fa": int(run.fa_active.sum()), "worst_ps": float(np.abs(run.error[CYCLES // 2:]).max() * 1e12)}


def sweep(jumps=JUMPS):
    results = {}
    for jump in jumps:
        rows = []
        for step, tau, kt, start in itertools.product(COARSE_STEPS, TAUS, KT_RATIOS, STARTS):
            rows.append(((step, tau, kt, start), case(step, tau, kt, start, jump)))
        results[jump] = rows
    return results


def report(results):
    for jump, rows in results.items():
        failed = [(key, r) for key, r in rows if not r["passed"]]
        locks = [r["lock"] for _, r in rows if r["lock"] is not None]
        settles = [r["settle"] for _, r in rows if r["settle"] is not None]
        print(f"jump {jump:g} tau: {len(rows) - len(failed)} of {len(rows)} cases locked and held by cycle {CYCLES}; "
              f"lock at cycle {min(locks)}-{max(locks)}, settled at {min(settles)}-{max(settles)}, "
              f"aid actions up to {max(r['fa'] for _, r in rows)}")
        for (step, tau, kt, start), r in failed[:20]:
            print(f"  failed: step {step * 100:.1f} %, tau {tau * 1e12:.0f} ps, K_T x{kt:g}, start {start:+g} tau: "
                  f"lock {r['lock']}, settle {r['settle']}, aid {r['fa']}, worst |error| in 2nd half {r['worst_ps']:.0f} ps")
        if len(failed) > 20:
            print(f"  ... and {len(failed) - 20} more")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jump", type=float, action="append", help="aid jump in tau (default: 1 and 0.5)")
    args = parser.parse_args()
    results = sweep(tuple(args.jump) if args.jump else JUMPS)
    report(results)
    # the loop bench's setting (jump = tau) must pass every case; other jumps are reported beside it
    raise SystemExit(0 if all(r["passed"] for _, r in results.get(1.0, [])) else 1)
