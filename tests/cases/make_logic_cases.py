"""Writes the logic bench's parameter sets of the three corners (tests/cases/logic_CORNER.json) from block-bench
figures typed in below: schematic runs of the dco bench (the DCO note, Measured), the dtc and detector benches (their
notes, Measured figures), and at tt the DTC's stage errors of a mismatch sample (spur bench)."""

import json
import math
from pathlib import Path

# corner: DCO fmax (all bits 0) and fmin (all bits 1) in Hz; DTC tap and fine LSB; tau_dz; BBPD zero
FIGURES = {
    "tt":      dict(f_fast=1473.6e6, f_slow=294.2e6, tap=113.1e-12, lsb=1.263e-12, tau_dz=388.7e-12, bbpd_zero=0.0),
    "ss_cold": dict(f_fast=1058.2e6, f_slow=191.8e6, tap=187.4e-12, lsb=2.186e-12, tau_dz=480.6e-12, bbpd_zero=0.0),
    "ff_hot":  dict(f_fast=1845.4e6, f_slow=406.2e6, tap=75.51e-12, lsb=0.804e-12, tau_dz=311.4e-12,
                    bbpd_zero=11.2e-12),
}
FIXED_DELAY = 0.5e-9   # divider edge to feedback edge at DTC code 0
# tt: coarse stage k's delay less 2^k fitted taps (dtc_stage{k}_error_ps), spur bench, mismatch sample 1 of the
# clean-clone CI run of 4919906; the stage-weight case runs on it
STAGE_ERRORS = {"tt": [11.99e-12, 16.67e-12, -27.89e-12, 1.14e-12, 2.98e-12]}


def log_range(step):
    """ln(f at coarse 0, fine 0 over f at coarse 511, fine 255) of the bench's bank model (logic_cases.period_model)."""
    return 511 * math.log1p(step) + math.log1p(254 * step / 255) - math.log1p(-256 * step / 255)


def coarse_step(f_fast, f_slow):
    """The relative coarse step whose bank spans f_fast to f_slow (bisection: log_range rises with the step)."""
    target, lo, hi = math.log(f_fast / f_slow), 0.0, 0.05
    if not 0 < target < log_range(hi):
        raise ValueError(f"DCO range {f_fast / 1e6:.1f} to {f_slow / 1e6:.1f} MHz out of the bank model's reach")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if log_range(mid) < target else (lo, mid)
    return 0.5 * (lo + hi)


def case(corner, f):
    # the banks as designed: equal relative coarse steps over the range, fine range two coarse steps;
    # f_max and f_min are the bank model's at fine 128 (coarse 0 and 511)
    step = coarse_step(f["f_fast"], f["f_slow"])
    f_max = f["f_fast"] * (1 - 256 * step / 255)
    return {"generated_by": "tests/cases/make_logic_cases.py", "corner": corner, "coarse_step": step,
            "fixed_delay": FIXED_DELAY, "f_max": f_max, "f_min": f_max / (1 + step) ** 511, **f,
            **({"stage_errors": STAGE_ERRORS[corner]} if corner in STAGE_ERRORS else {})}


def main():
    folder = Path(__file__).resolve().parent
    for corner, figures in FIGURES.items():
        (folder / f"logic_{corner}.json").write_text(json.dumps(case(corner, figures), indent=1) + "\n")


if __name__ == "__main__":
    main()
