"""Writes the logic bench's parameter sets of the three corners (tests/cases/logic_CORNER.json) from block-bench
figures typed in below: schematic development runs of the dco, dtc and detector benches (README, Results;
the DTC and detector notes, Measured figures)."""

import json
from pathlib import Path

# corner: DCO fmax (coarse 0) and fmin (coarse 511) at fine 128 in Hz; DTC tap and fine LSB; tau_dz; BBPD zero
FIGURES = {
    "tt":      dict(f_max=1515e6, f_min=382e6, tap=113.1e-12, lsb=1.263e-12, tau_dz=388.7e-12, bbpd_zero=0.0),
    "ss_cold": dict(f_max=1064e6, f_min=227e6, tap=187.4e-12, lsb=2.186e-12, tau_dz=480.6e-12, bbpd_zero=0.0),
    "ff_hot":  dict(f_max=1901e6, f_min=563e6, tap=75.51e-12, lsb=0.804e-12, tau_dz=311.4e-12, bbpd_zero=11.2e-12),
}
FIXED_DELAY = 0.5e-9   # divider edge to feedback edge at DTC code 0


def case(corner, f):
    # the banks as designed: equal relative coarse steps over the range, fine range two coarse steps
    step = (f["f_max"] / f["f_min"]) ** (1 / 511) - 1
    return {"generated_by": "tests/cases/make_logic_cases.py", "corner": corner, "coarse_step": step,
            "fixed_delay": FIXED_DELAY, **f}


def main():
    folder = Path(__file__).resolve().parent
    for corner, figures in FIGURES.items():
        (folder / f"logic_{corner}.json").write_text(json.dumps(case(corner, figures), indent=1) + "\n")


if __name__ == "__main__":
    main()
