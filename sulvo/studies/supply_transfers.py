"""Supply-transfer study: this corner's blocks with their supplies DV apart (sulvo/characterise/supply.py), today's
DCO with its ring on vdd (no regulator in the cells yet). Prints each transfer as a figure (transistors) and keeps
the model's Transfers in the run folder as transfers.json for the loop study (sulvo/studies/supply_loop.py)."""

import json

import numpy as np

from sulvo import spice
from sulvo.characterise import supply


def main():
    print("# supply transfers on transistors at this corner; the ring on vdd (today's DCO), no regulator", flush=True)
    transfers, found = supply.measure_all(regulator=False)
    spice.figure("ring_period_ps", found["period"] * 1e12)
    spice.figure("ring_current_ma", found["current"] * 1e3)
    spice.figure("ring_ps_per_10mv", found["ring_per_volt"] * 1e12 * supply.DV)
    spice.figure("ring_pct_per_10mv", found["ring_per_volt"] / found["period"] * 100 * supply.DV)
    spice.figure("ckv_stage_ps_per_10mv", found["ckv_per_volt"] * 1e12 * supply.DV)
    for (dc, df), d, k in zip(supply.DTC_CODES, found["dtc_delays"], found["dtc_per_volt"]):
        spice.figure(f"dtc_{dc}_{df}_delay_ps", d * 1e12)
        spice.figure(f"dtc_{dc}_{df}_ps_per_10mv", k * 1e12 * supply.DV)
    spice.figure("mmd_ps_per_10mv", found["mmd_per_volt"] * 1e12 * supply.DV)
    spice.figure("retime_ps_per_10mv", found["retime_per_volt"] * 1e12 * supply.DV)
    spice.figure("refbuf_ps_per_10mv", found["refbuf_per_volt"] * 1e12 * supply.DV)
    record = {k: (np.asarray(v).tolist() if np.ndim(v) else float(v)) for k, v in found.items()}
    (spice.folder() / "transfers.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
