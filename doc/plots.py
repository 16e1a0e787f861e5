"""The committed plots, made from bench run folders: doc/lock_transient.png from a loop run's folder
(PYTHONPATH=. python3 doc/plots.py build/sim/loop-tt/spec/loop/tt [label of the run])."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from sulvo import spice  # noqa: E402
from sulvo.benches import loop  # noqa: E402


def lock_transient(run, out):
    t, w = spice.waves(run / "settle.txt", loop.WAVES)
    ref, error = np.loadtxt(run / "phase_error.txt", unpack=True)   # the bench's edges, from edge 1
    cycles = np.arange(len(ref)) + 1
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(cycles, error * 1e12, ".-", ms=3)
    axes[0].set_ylabel("feedback − reference (ps)")
    axes[0].grid(alpha=0.3)
    axes[1].step(cycles, np.interp(ref + 12e-9, t, w["fine"]), where="post")
    axes[1].set_ylabel("fine code")
    axes[1].grid(alpha=0.3)
    axes[2].step(cycles, np.interp(ref + 12e-9, t, w["coarse"]), where="post", color="C1")
    axes[2].set_ylabel("coarse code")
    axes[2].yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))   # codes are integers
    axes[2].set_xlabel("reference cycle")
    axes[2].grid(alpha=0.3)
    fig.suptitle(f"Closed loop at 812.5 MHz on transistors (DTC extracted, the rest schematic), tt, {len(ref)} cycles"
                 + (f"\n{sys.argv[2]}" if len(sys.argv) > 2 else ""), fontsize=9)   # the run on its own line
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    lock_transient(Path(sys.argv[1]), Path(__file__).parent / "lock_transient.png")
