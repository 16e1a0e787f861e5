"""Generates doc/phase_noise.png: output phase noise at 812.5 MHz by source, from the noise.npz that the model bench's
noise part writes in its run folder (python3 doc/plot_noise.py build/sim/model-tt/spec/model/tt tt)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def dbc(sx, f0):
    """One-sided timing PSD (s^2/Hz) as L(f) (dBc/Hz)."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(sx) / 2)


def main(folder, label="tt", out="doc/phase_noise.png"):
    d = np.load(Path(folder) / "noise.npz")
    f, f0 = d["freqs"], float(d["f0"])
    free = d["dco_white"] / f ** 2 + d["dco_flicker"] / f ** 3
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.semilogx(f, 10 * np.log10(d["l_out"]), lw=0.6, color="0.6", label="noisy run (model), closed loop")
    ax.semilogx(f, 10 * np.log10(free), "k--", lw=1, label="DCO free-running (ISF + .noise)")
    for key, name in (("linear_dco", "DCO through 1 - H (linear)"),
                       ("linear_detector", "refbuf + DTC + BBPD through H (linear)"),
                       ("linear_quantization", "bang-bang quantization through H (linear)")):
        ax.semilogx(f, dbc(d[key], f0), lw=1.2, label=name)
    ax.axvspan(10e3, 25e6, color="0.93", zorder=0)
    ax.set_xlim(10e3, 25e6)
    ax.set_ylim(-160, -60)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at 812.5 MHz (dBc/Hz)")
    ax.set_title(f"Phase noise by source, {label}: estimates (model on schematic noise)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
