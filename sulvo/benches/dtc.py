"""DTC bench: ckdiv_rt rise to ckfb rise over dc/df codes, one code a 50 MHz period in one transient, the BBPD
and DZD on ckfb. With --drawn (the drawn DTC's configuration, which holds the DTC alone) ckdiv_rt comes from the
retime flop as in the loop, and the flop and the detectors are their schematics, included here as the DTC's fixture.

The deck and delays(codes, name), the other benches' entry point, are in sulvo/characterise/dtc.py.
"""

import sys

import numpy as np

from sulvo import spice
from sulvo.characterise.dtc import _deck, _measure

# Every coarse carry from all-ones, fine weights around the major carry, mixed codes and repeats.
CODES = ([(dc, 0) for dc in (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 31)]
         + [(0, df) for df in (1, 2, 8, 32, 63, 64, 127)]
         + [(31, 127), (16, 64), (15, 127), (8, 33), (0, 0)])


def decks():
    """The deck main() runs at this corner (the drawn DTC's with --drawn, as main)."""
    return [("dtc_codes", _deck(CODES, "dtc_codes.dat", drawn="--drawn" in sys.argv))]


def figures(codes, found):
    """Two-gain least-squares fit (taps, fine LSBs) and the figures derived from it."""
    codes = np.array(codes, float)
    fit = np.column_stack([np.ones(len(codes)), codes[:, 0], codes[:, 1]])
    (t0, tap, lsb), *_ = np.linalg.lstsq(fit, found, rcond=None)
    residual = found - fit @ np.array([t0, tap, lsb])

    def at(dc, df):
        picks = [d for (c, f), d in zip(codes.tolist(), found) if (c, f) == (dc, df)]
        if not picks:
            raise spice.SimError(f"code ({dc}, {df}) not measured")
        return float(np.mean(picks))

    span = found.max() - found.min()
    inl = np.abs(residual).max()
    return {"range_ns": (at(31, 127) - at(0, 0)) * 1e9,
            "tap_ps": tap * 1e12,
            "fine_lsb_ps": lsb * 1e12,
            "fine_range_taps": (at(0, 127) - at(0, 0)) / tap,
            "inl_ps": inl * 1e12,
            "inl_pct": inl / span * 100,
            "t0_ns": at(0, 0) * 1e9}, residual


def main():
    found, power = _measure(CODES, "dtc_codes", drawn="--drawn" in sys.argv)
    values, residual = figures(CODES, found)
    for (dc, df), d, r in zip(CODES, found, residual):
        print(f"# dc={dc:2d} df={df:3d} delay={d * 1e12:8.2f} ps residual={r * 1e12:6.2f} ps")
    for key, value in values.items():
        spice.figure(key, value)
    spice.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    main()
