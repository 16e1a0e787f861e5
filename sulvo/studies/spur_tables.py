"""The spur bench's channels in the model on the DTC tables a spur run recorded (its blocks.npz at each corner and
sample): worst spur and k16 gain error with the stage weights from 2^k taps or measured, the weights' LMS off or on,
each section of the DTC alone made linear, and the linear-DTC floor. Figures are the model's on that run's
tables."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import plant, presets
from sulvo import spice
from sulvo.benches import spur

RUNS = ("tt", "ss_cold", "ff_hot") + tuple(f"tt_sample_{k}" for k in range(1, 6))


def load(folder):
    """(table, window, kt) from one run folder's blocks.npz: the taps the run measured at fine 0 and its fine table,
    up to the highest tap of an unbroken run from 0 (a binary stage's tap just past the reach counts in; a code
    the bench's table would refuse then runs here)."""
    d = np.load(Path(folder) / "blocks.npz")
    t0 = float(d["dtc_t0"])
    taps = sorted({int(dc) for dc, df in d["dtc_codes"] if df == 0})
    reach = max(t for t in taps if all(k in taps for k in range(t + 1)))
    codes = [(dc, 0) for dc in taps] + [(0, df) for df in range(1, 128)]
    table = plant.Dtc(codes, np.r_[t0 + d["dtc_coarse"][taps], t0 + d["dtc_fine"][1:]], coarse_max=reach)
    return table, {k: float(d[k]) for k in ("bbpd_zero", "dz_lo", "dz_hi", "tau_dz")}, float(d["kt"])


def worst(table, window, kt, base, mu_w):
    """Cell text: worst dBc over the channels and the k16 LMS gain error, or the first channel that failed."""
    found = {}
    for name, fraction in spur.channels(table, 1 / presets.F_TARGET).items():
        try:
            found[name] = spur.channel_spurs(table, window, kt, base, fraction, mu_w=mu_w)
        except spice.SimError:
            return f"{name} failed"
    ideal = spur.T_REF / 16.25 / table.tap * 2 ** 11
    return f"{max(r['level'] for r in found.values()):.1f}, {(found['k16']['gain'] / ideal - 1) * 100:+.2f} %"


def main(root, mu_w=spur.LMS_MU_W):
    print(f"# model on the spur run's tables in {root}; mu_g = {spur.LMS_MU_G}, {spur.SETTLE_CYCLES} cycles settling,"
          f" 2^14 recorded, noiseless; worst dBc, k16 gain error %")
    print("| table | 2^k, no LMS | 2^k, mu_w | measured, mu_w | measured, no LMS | fine linear, mu_w "
          "| coarse linear, mu_w | fine INL (ps) | linear (mu_w 0 / on) |")
    for run in RUNS:
        table, window, kt = load(Path(root) / run)
        base = presets.design(0, plant.FINE_MID, kt, table.tap, table.lsb, window["tau_dz"])
        measured = replace(base, stage_weights=presets.stage_weights(
            {code: table.t0 + table.coarse[code[0]] for code in spur.tap_codes(table.coarse_max)},
            table.lsb))   # the bench's tap codes: the binary stages' taps are measured past the reach too
        linear = plant.Dtc([(0, 0), (31, 0), (0, 127)],
                           [table.t0, table.t0 + 31 * table.tap, table.t0 + 127 * table.lsb])
        k = table.coarse_max
        codes = [(dc, 0) for dc in range(k + 1)] + [(0, df) for df in range(1, 128)]
        fine_linear = plant.Dtc(codes, np.r_[table.t0 + table.coarse[:k + 1],
                                             table.t0 + np.arange(1, 128) * table.lsb], coarse_max=k)
        coarse_linear = plant.Dtc(codes, np.r_[table.t0 + np.arange(k + 1) * table.tap, table.t0 + table.fine[1:]],
                                  coarse_max=k)
        cells = [worst(table, window, kt, base, 0), worst(table, window, kt, base, mu_w),
                 worst(table, window, kt, measured, mu_w), worst(table, window, kt, measured, 0),
                 worst(fine_linear, window, kt, base, mu_w), worst(coarse_linear, window, kt, base, mu_w),
                 f"{np.max(np.abs(table.fine - np.arange(128) * table.lsb)) * 1e12:.1f}"]
        floor = [worst(linear, window, kt, base, m).split(",")[0] for m in (0, mu_w)]
        print(f"| {run} | " + " | ".join(cells) + f" | {floor[0]} / {floor[1]} |", flush=True)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("give the spur run's folder (build/signoff/sulvo/spec/spur of a run) and, if not the "
                         "bench's, the weights' LMS step mu_w")
    main(sys.argv[1], *(int(a) for a in sys.argv[2:]))
