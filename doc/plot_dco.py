"""Makes doc/dco_tuning.png: DCO frequency against coarse code at fine 0 and 255, and the band overlap,
from the dco bench's band runs (signoff sim signoff/sulvo.toml dco --corner C --out build/sim/dco-C)."""

import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sulvo import spice                      # noqa: E402
from sulvo.benches import dco                # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def band_periods(corner):
    """{coarse: period at fine 0}, {coarse: period at fine 255} from one corner's band run."""
    os.environ["SIGNOFF_VDD"] = str(CORNERS[corner])
    os.environ["SIGNOFF_CORNER"] = corner          # the schedule's windows follow the corner's period estimate
    data = ROOT / "build" / "sim" / f"dco-{corner}" / "spec" / "dco" / corner / "dco_bands.dat"
    t, w = spice.waves(data, ["ckv", "n3", "i_vdco"])
    settings = dco.band_settings()
    _, windows, _ = dco.schedule(settings)
    f = dco.window_frequencies(t, w["n3"], windows)
    low = {k: 1 / x for (k, c), x in zip(settings, f) if c == 0}
    high = {k: 1 / x for (k, c), x in zip(settings, f) if c == dco.FINE_MAX}
    return low, high


def main():
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 7), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(dco.COARSE_MAX + 1)
    for corner in CORNERS:
        low, high = band_periods(corner)
        model, _ = dco.coarse_model(low)
        figures = dco.band_figures(low, high)
        known = sorted(high)
        span = np.interp(model, [low[k] for k in known], [high[k] - low[k] for k in known])
        colour = COLOURS[corner]
        top.plot(codes, 1e-6 / model, color=colour, lw=1, label=f"{corner}, fine 0")
        top.plot(codes, 1e-6 / (model + span), color=colour, lw=1, ls="--", label=f"{corner}, fine 255")
        top.plot(sorted(low), [1e-6 / low[k] for k in sorted(low)], "o", ms=3, color=colour)
        top.plot(known, [1e-6 / high[k] for k in known], "s", ms=4, mfc="none", color=colour)
        bottom.plot(codes[:-1], figures["overlap"], color=colour, lw=1, label=corner)
    for level in (500, 1000):
        top.axhline(level, color="grey", lw=0.6, ls=":")
    top.set_ylabel("frequency, MHz")
    top.set_title("DCO, schematic, dco bench band runs: markers measured, lines from the bit fit", fontsize=10)
    top.legend(fontsize=7, ncol=3)
    top.grid(alpha=0.3)
    bottom.axhline(30, color="grey", lw=0.8, ls="--")
    bottom.text(5, 31, "row 30 %", fontsize=7, color="grey")
    bottom.axhline(45, color="grey", lw=0.6, ls=":")
    bottom.set_ylabel("overlap of k and k+1, %")
    bottom.set_xlabel("coarse code")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    out = ROOT / "doc" / "dco_tuning.png"
    fig.savefig(out, dpi=110)
    print(f"made {out}")


if __name__ == "__main__":
    main()
