"""Writes every deck a block bench would run at one corner, without running any: python3 -m sulvo.decks BENCH CORNER OUT.
A bench lists its decks in decks(); decks that follow an earlier run's result take the nominal values it names."""

import importlib
import os
import sys
import tomllib
from pathlib import Path

from sulvo import spice

LIMITS = spice.ROOT / "signoff/sulvo.limits.toml"


def corner_settings(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"no corner {name} in {LIMITS.name}: {sorted(corners)}")
    return corners[name]


def main(bench, corner, out):
    settings = corner_settings(corner)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.sp"):   # the folder holds this bench's decks alone, not an earlier tree's too
        old.unlink()
    # signoff writes the real header (models, .temp, seed, options) and cells at run time; these stand for them
    header = out / "header.spice"
    header.write_text(f"* written by signoff at run time: the kit's models at {corner}, .temp, .option seed and "
                      f"the configuration's options\n.temp {settings['temp']}\n.param vdd={settings['vdd']}\n")
    netlist = out / "cells.spice"
    netlist.write_text("* written by signoff at run time: the cells (extracted where drawn); here the schematics\n"
                       + "".join(f'.include "{p}"\n' for p in sorted((spice.ROOT / "circuits").glob("*.spice"))))
    os.environ |= {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(settings["vdd"]),
                   "SIGNOFF_TEMP": str(settings["temp"]), "SIGNOFF_PROCESS": settings["process"],
                   "SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(out), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist)}
    module = importlib.import_module(f"sulvo.benches.{bench}")
    if not hasattr(module, "decks"):
        raise SystemExit(f"bench {bench} lists no decks (sulvo/benches/{bench}.py has no decks())")
    names = []
    for name, body in module.decks():
        spice.write_deck(name, body)
        names.append(name)
    if not names:
        raise SystemExit(f"bench {bench} listed no decks")
    print(f"{bench} at {corner}: {len(names)} decks in {out}: {' '.join(names)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m sulvo.decks BENCH CORNER OUT")
    main(*sys.argv[1:])
