"""Generates doc/hop.png: the 600 -> 850 MHz hop in the loop model, from the hop.txt that the model bench writes
in its run folder (python3 doc/plot_hop.py build/sim/model-tt/spec/model/tt)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sampled  # noqa: E402

F_TO = 850e6


def main(folder):
    path = Path(folder) / "hop.txt"
    header = path.read_text().splitlines()[0]
    t_step = float(header.rsplit("word step at ", 1)[1].split()[0])
    t, freq, coarse, fine, _ = np.loadtxt(path, unpack=True)
    mean = np.convolve(freq, np.ones(50) / 50, mode="valid")          # 1 us trailing mean
    t_mean = t[49:] + (t[1] - t[0])
    us = lambda x: (x - t_step) * 1e6
    settle = sampled.settle_time(freq, t, F_TO, t_step)
    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    top.plot(us(t), freq / 1e6, lw=0.6, label="DCO, per reference cycle")
    top.plot(us(t_mean), mean / 1e6, lw=1.2, label="1 µs mean")
    top.set_ylabel("MHz")
    top.legend(loc="lower right", fontsize=8)
    mid.plot(us(t_mean), (mean / F_TO - 1) * 1e6, lw=1)
    mid.axhspan(-100, 100, color="0.85")
    mid.set_ylim(-1000, 1000)
    mid.set_ylabel("1 µs mean − 850 MHz (ppm)")
    low.plot(us(t), coarse, lw=1, label="coarse")
    low.set_ylabel("coarse code")
    twin = low.twinx()
    twin.plot(us(t), fine, lw=0.5, color="C1")
    twin.set_ylabel("fine code", color="C1")
    low.set_xlabel("time from the frequency-word step (µs)")
    low.set_xlim(-3, 30)
    if settle is not None:
        for axis in (top, mid, low):
            axis.axvline(settle * 1e6, color="0.4", ls="--", lw=0.8)
        mid.text(settle * 1e6 + 0.3, 600, f"settled {settle * 1e6:.2f} µs", fontsize=8)
    corner = header.split("corner ", 1)[1].split(":")[0]
    top.set_title(f"600 → 850 MHz hop, loop model, {corner} block simulations (doc/plot_hop.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(__file__).resolve().parent / "hop.png", dpi=90)
    print("doc/plot_hop.py wrote doc/hop.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/sim/model-tt/spec/model/tt")
