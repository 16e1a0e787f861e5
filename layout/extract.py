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
    """Devices on the same nodes with the same model, w and l become one instance with m and mult (ngspice takes
    no m on a subcircuit instance; the kit's devices scale by mult). A MOSFET's drain and source are taken in
    either order, and the group's junction areas and perimeters are averaged, so their sums stay. Parasitic
    capacitors and the rest stay as extracted."""
    lines = netlist.replace("\n+", " ").splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    groups, others = OrderedDict(), []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            others.append(line)
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        if {"m", "mult"} & {k.lower() for k in params}:
            raise ValueError(f"already multiplied: {line}")
        junctions = {}
        if "fet" in model and len(nodes) == 4:
            if nodes[2] < nodes[0]:  # one order of drain and source, its junctions with it
                nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            junctions = {k: float(params.pop(k)) for k in ("ad", "as", "pd", "ps")}
        key = (tuple(nodes), model, tuple(sorted(params.items())))
        groups.setdefault(key, []).append((words[0], junctions))
    merged = []
    for index, ((nodes, model, params), devices) in enumerate(sorted(groups.items())):
        n = len(devices)
        sizes = [f"{k}={v}" for k, v in params]
        sizes += [f"{k}={sum(j[k] for _, j in devices) / n:.6g}" for k in devices[0][1]]
        merged.append(" ".join([f"X{index}", *nodes, model, *sizes] + ([f"m={n}", f"mult={n}"] if n > 1 else [])))
    header = ["* dtc, extracted by Magic (C only, flat) with parallel devices merged: layout/extract.py; generated"]
    return "\n".join(header + lines[:start + 1] + merged + canonical_capacitors(others) + lines[end:]) + "\n", len(groups)


def canonical_capacitors(lines):
    """Capacitor lines in one order, named C0, C1, ...: Magic writes the coupling capacitors in another order on
    each run, and the matrix's order moved the loop's figures (model agreement at ss_cold 3.5 % on one
    extraction, 14.3 % on another). Each line's two nodes sorted, the lines sorted by nodes and value."""
    caps, rest = [], []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            a, b = sorted(words[1:3])
            caps.append((a, b, words[3]))
        else:
            rest.append(line)
    return [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(sorted(caps))] + rest


def main():
    netlist, devices = merge_parallel(extract())
    netlist = re.sub(r"^\.subckt dtc_flat", ".subckt dtc", netlist, flags=re.M | re.I)
    OUT.write_text(netlist)
    print(f"wrote {OUT}: {devices} device instances after merging")


if __name__ == "__main__":
    main()
