"""Supply study of the loop model at one corner: the three supply scenarios (model/supply.py) on a model run's
measured blocks (its blocks.npz) and a supply-transfer run's transfers (transfers.json of
sulvo/studies/supply_transfers.py), through a regulator transfer that is an assumption (flat, in dB) since the
regulated DCO is not in the cells yet. Each transfer alone, and sweeps of the regulator's and the DTC rail's
rejection, say which transfer sets each figure. A study, never a row's figure.

    PYTHONPATH=. python3 -m sulvo.studies.supply_loop BLOCKS.npz TRANSFERS.json [--vdd 1.8]
"""

import argparse
import json
from dataclasses import replace

import numpy as np

from model import plant, presets, supply


def blocks_of(path):
    """loop.Blocks and the shipped registers at 812.5 MHz from a model bench's blocks.npz (every code's period at
    fine 0 and 255, the DTC tables, the window, the retime lag)."""
    d = np.load(path)
    codes = range(plant.COARSE_CODES)
    dco = plant.Dco({c: float(d["period_fine0"][c]) for c in codes}, {c: float(d["period_fine255"][c]) for c in codes})
    dtc_codes = [(dc, 0) for dc in range(32)] + [(0, df) for df in range(1, 128)]
    t0 = float(d["dtc_t0"])
    dtc = plant.Dtc(dtc_codes, [t0 + d["dtc_coarse"][dc] + d["dtc_fine"][df] for dc, df in dtc_codes])
    window = {k: float(d[k]) for k in ("bbpd_zero", "dz_lo", "dz_hi", "tau_dz")}
    blocks = plant.blocks(dco, dtc, window, float(d["retime_lag"]))
    coarse, fine = dco.codes_for(presets.F_TARGET)
    return blocks, presets.shipped(coarse, fine, dtc.tap, dtc.lsb), dco


def transfers_of(path, ldo_db):
    """model.supply.Transfers from a transfers.json, the ring's rail through a flat ldo_db regulator (assumed)."""
    r = json.loads(open(path).read())
    return supply.Transfers(ldo=supply.Table.flat(10 ** (ldo_db / 20)), ring_per_volt=r["ring_per_volt"],
                            t_dco=r["period"], dtc_delays=tuple(r["dtc_delays"]), dtc_per_volt=tuple(r["dtc_per_volt"]),
                            retime_per_volt=r["retime_per_volt"], refbuf_per_volt=r["refbuf_per_volt"],
                            ckv_per_volt=r["ckv_per_volt"])


def alone(transfers, keep):
    """The transfers with every block but keep's set to zero (ring, dtc, fixed, refbuf)."""
    zero = dict(ring=dict(ring_per_volt=0.0), dtc=dict(dtc_per_volt=(0.0,) * len(transfers.dtc_per_volt)),
                fixed=dict(retime_per_volt=0.0, ckv_per_volt=0.0), refbuf=dict(refbuf_per_volt=0.0))
    change = {}
    for name, values in zero.items():
        if name != keep:
            change |= values
    return replace(transfers, **change)


def scenario_lines(blocks, settings, transfers, v0, label):
    """Run the three scenarios; one line each with the run's worst phase error and lowest lock state."""
    lines = []
    for name, (drops, result) in (("step", supply.step_drops(blocks, settings, transfers, v0)),
                                  ("drift", supply.drift_drops(blocks, settings, transfers, v0))):
        part = slice(supply.LOCK_CYCLES, None)
        lines.append(f"{label:36s} {name:5s} drops {drops}  peak |error| {np.max(np.abs(result['error'][part])) * 1e12:6.1f} ps"
                     f"  dz_out {int(np.sum(result['dz_out'][part]))}  aid {int(np.sum(result['fa'][part]))}"
                     f"  coarse {int(result['coarse'][part].min())}..{int(result['coarse'][part].max())}")
    spurs = []
    for freq in supply.RIPPLE_FREQS:
        try:
            spurs.append(f"{supply.tag(freq)} {supply.ripple_spur(blocks, settings, transfers, v0, freq)[0]:6.1f}")
        except ValueError as failure:
            spurs.append(f"{supply.tag(freq)} ({failure})")
    lines.append(f"{label:36s} spur  dBc " + "  ".join(spurs))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("blocks")
    parser.add_argument("transfers")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--ldo-db", type=float, nargs="+", default=[-50.0])
    parser.add_argument("--dtc-db", type=float, nargs="+", default=[0.0])
    parser.add_argument("--fixed-db", type=float, default=None, help="retime flop and ckv stage on a rail of this "
                        "rejection (default: on vdd)")
    parser.add_argument("--refbuf-db", type=float, default=None, help="reference buffer on a rail of this rejection")
    parser.add_argument("--alone", action="store_true", help="also each transfer alone")
    parser.add_argument("--floor", action="store_true", help="also the spur with no ripple (the loop's own floor)")
    args = parser.parse_args()
    blocks, settings, _ = blocks_of(args.blocks)
    for ldo_db in args.ldo_db:
        for dtc_db in args.dtc_db:
            base = transfers_of(args.transfers, ldo_db)
            rail = lambda db: None if db is None else supply.Table.flat(10 ** (db / 20))
            base = replace(base, dtc_rail=rail(dtc_db), divider_rail=rail(args.fixed_db),
                           refbuf_rail=rail(args.refbuf_db))
            label = f"ldo {ldo_db:+.0f}, dtc {dtc_db:+.0f}" + "".join(
                f", {name} {db:+.0f}" for name, db in (("fixed", args.fixed_db), ("refbuf", args.refbuf_db))
                if db is not None) + " dB"
            for line in scenario_lines(blocks, settings, base, args.vdd, label):
                print(line, flush=True)
            if args.alone:
                for keep in ("ring", "dtc", "fixed", "refbuf"):
                    for line in scenario_lines(blocks, settings, alone(base, keep), args.vdd, f"  {keep} alone"):
                        print(line, flush=True)
    if args.floor:
        base = transfers_of(args.transfers, -50.0)
        levels = [f"{supply.tag(f)} {supply.ripple_spur(blocks, settings, base, args.vdd, f, amplitude=0.0)[0]:6.1f}"
                  for f in supply.RIPPLE_FREQS]
        print("no ripple (floor)                    spur  dBc " + "  ".join(levels), flush=True)


if __name__ == "__main__":
    main()
