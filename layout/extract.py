"""DTC extraction for simulation: Magic's C-only extraction of build/gds/dtc.gds, flattened, with parallel devices
merged into one instance with m and mult (python3 layout/extract.py -> build/layout/dtc_extracted.spice).

The drawn fine bank is 254 unit switches and MIMs where the schematic has 14 multiplied ones; as 893 separate
instances the DTC's deck ran 1.6x the schematic's time, merged 1.1x (3-period dtc bench deck, ff_hot)."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dtc import magic  # noqa: E402

FOLDER = Path("build/layout")
GDS = Path("build/gds/dtc.gds")
OUT = FOLDER / "dtc_extracted.spice"


def extract():
    """Magic's flat, C-only netlist of the drawn DTC (coupling capacitors kept), as text."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    script = FOLDER / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop", "drc off",
        f"gds read {GDS.resolve()}", "load dtc", "select top cell", "expand",
        "flatten dtc_flat", "load dtc_flat", "select top cell",
        "extract do local", "extract no resistance", "extract do aliases", "extract all",
        "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
        "ext2spice -o dtc_flat.spice", "quit -noprompt"]) + "\n")
    magic(script.name, FOLDER)
    text = (FOLDER / "dtc_flat.spice").read_text()
    if ".subckt" not in text.lower():
        raise RuntimeError("Magic wrote no subcircuit")
    return text


def merge_parallel(netlist):
    """Devices on the same nodes with the same model and sizes become one instance with m and mult (ngspice
    takes no m on a subcircuit instance; the kit's devices scale by mult); capacitors and the rest stay."""
    lines = netlist.replace("\n+", " ").splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    groups, others = OrderedDict(), []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "Xx":
            if any(re.match(r"(m|mult)=", w, re.I) for w in words):
                raise ValueError(f"already multiplied: {line}")
            groups.setdefault(tuple(words[1:]), []).append(words[0])
        else:
            others.append(line)
    merged = [f"{names[0]} {' '.join(key)}" + (f" m={len(names)} mult={len(names)}" if len(names) > 1 else "")
              for key, names in groups.items()]
    header = ["* dtc, extracted by Magic (C only, flat) with parallel devices merged: layout/extract.py; generated"]
    return "\n".join(header + lines[:start + 1] + merged + others + lines[end:]) + "\n", len(groups)


def main():
    netlist, devices = merge_parallel(extract())
    netlist = re.sub(r"^\.subckt dtc_flat", ".subckt dtc", netlist, flags=re.M | re.I)
    OUT.write_text(netlist)
    print(f"wrote {OUT}: {devices} device instances after merging")


if __name__ == "__main__":
    main()
