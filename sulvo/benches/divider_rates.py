"""Divider bench at the loop's rates: 10/11 at 500 MHz and 20/21 at 1000 MHz, p stepped every period, clock from a
pulse through two inverters (rows divider_loop_rate_errors and _checked; the p register's hold between loads)."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sulvo import spice
from sulvo.characterise.dco import Warm
from sulvo.characterise.divider import (REGISTER, START_N, body, check_moduli, crossing_sets, first_output_edge,
                                        plan, pre_run, pre_run_settings, simulate)

# the loop's rates: ckv MHz and the modulus pair the modulator steps between, every period
LOOP_RATES = [(500, (10, 11)), (1000, (20, 21))]
LOOP_PERIODS = 24          # output periods at each rate, 12 of each modulus


def loop_rate_decks():
    """The loop-rate decks (bench divider_rates), at the nominal edge where they follow a pre-run, and the stepped
    decks' warm start without its .ic lines."""
    out = []
    for mhz, pair in LOOP_RATES:
        length, t_step = pre_run_settings(mhz)
        out.append((f"divider_pre_{mhz}", body(f"divider_pre_{mhz}", [], length, t_step, mhz, dtc=False,
                                                save_state=True)))
        period = 1e-6 / mhz
        first_edge = first_output_edge(length - 10e-9, period, length)
        changes, stop = plan(loop_rate_sequence(pair), period, first_edge)
        note = ("* nominal, not from the pre-run: its last output edge 10 ns before its end; warm start at its end, "
                "no .ic lines\n")
        out.append((f"divider_{mhz}", note + body(f"divider_{mhz}", changes, stop + 2e-9, period / 40, mhz,
                                                    dtc=False, register=True, warm=Warm((0, 0), length, {}))))
    return out


def loop_rate_figures(loop_results):
    """Rows divider_loop_rate_errors and _checked, and the p register's held levels, from loop_rate's results."""
    loop_errors = loop_checked = 0
    lowest_high, highest_low = np.inf, -np.inf
    for (mhz, pair), (e, c, found, t_held, (t, v)) in zip(LOOP_RATES, loop_results):
        bad = [f for f in found if f[0] != f[1]]
        if bad:
            print(f"divider_{mhz}: expected/counted {bad[:8]}")
        loop_errors, loop_checked = loop_errors + e, loop_checked + c
        high, low = register_levels(t, v, pair, t_held)
        print(f"# {mhz} MHz, N {pair[0]}/{pair[1]}: {c} periods, {e} errors, held register outputs "
              f"high >= {high:.3f} V, low <= {low:.3f} V")
        lowest_high, highest_low = min(lowest_high, high), max(highest_low, low)
    spice.figure("loop_rate_errors", loop_errors)
    spice.figure("loop_rate_periods", loop_checked)
    spice.figure("register_held_high_min_v", lowest_high)  # p register outputs while held between loads
    spice.figure("register_held_low_max_v", highest_low)


def loop_rate_sequence(pair):
    return [pair[k % 2] for k in range(LOOP_PERIODS)]


def loop_rate(mhz, pair):
    """p stepped every period between the pair at the loop's clock rate, from the pre-run's last point (warm start:
    the pre-run is not simulated again): (errors, checked, found, time from which the register holds the pair's
    bits, waves)."""
    period, first_edge, warm = pre_run(f"divider_pre_{mhz}", mhz, save_state=True)
    changes, stop = plan(loop_rate_sequence(pair), period, first_edge)
    t, v = simulate(f"divider_{mhz}", changes, stop + 2e-9, period / 40, mhz, dtc=False, register=True, warm=warm)
    ck, div, _, _ = crossing_sets(t, v)
    t_from = first_edge - 0.5 * START_N * period
    loaded = div[div > changes[0][0]]  # the register holds the stepped pair's bits from this edge on
    if not len(loaded):
        raise spice.SimError(f"divider_{mhz}: no output edge after the first p change")
    return (*judge_stepped(ck, div, changes, t_from, LOOP_PERIODS), loaded[0] + 1e-9, (t, v))


def judge_stepped(ck, div, changes, t_from, planned):
    """(errors, checked, found) of a stepped run; a planned period that could not be checked is an error."""
    errors, checked, _, found = check_moduli(ck, div, changes, t_from)
    return errors + max(0, planned - checked), checked, found


def register_levels(t, v, pair, t_from):
    """Lowest level of the register outputs held high, highest of those held low, over the stepped periods."""
    held = [(name, bool((pair[0] >> bit) & 1)) for bit, name in enumerate(REGISTER)
            if (pair[0] >> bit) & 1 == (pair[1] >> bit) & 1]
    held = [(name, level != (name == "pr4b")) for name, level in held]  # pr4b stores ~p4
    inside = t > t_from
    highs = [v[name][inside].min() for name, high in held if high and inside.any()]
    lows = [v[name][inside].max() for name, high in held if not high and inside.any()]
    if not highs or not lows:
        raise spice.SimError(f"N {pair}: no register output held both high and low after {t_from:.3e} s")
    return min(highs), max(lows)


def decks():
    return loop_rate_decks()


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:   # the two rates side by side, a pre-run and its run each
        results = list(pool.map(lambda rate: loop_rate(*rate), LOOP_RATES))
    loop_rate_figures(results)


if __name__ == "__main__":
    main()
