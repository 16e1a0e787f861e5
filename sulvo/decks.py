"""Writes every deck a block bench would run at one corner, ready for plain ngspice: python3 -m sulvo.decks BENCH CORNER OUT.
Beside the decks: header.spice (the kit's models at the corner, .temp, seed and the configuration's options),
cells.spice (the blocks' schematics) and the .spiceinit that signoff gives ngspice. A bench lists its decks in decks()."""

import importlib
import os
import sys
import tomllib
from pathlib import Path

from sulvo import spice

LIMITS = spice.ROOT / "signoff/sulvo.limits.toml"
CONFIG = spice.ROOT / "signoff/sulvo.toml"
KIT = "sky130A/libs.tech/combined"   # under $PDK_ROOT: sky130.lib.spice and the parameter files it includes
EXTRACTED = spice.ROOT / "build/layout/dtc_extracted.spice"   # make layout
SEED = 1
# What signoff's .spiceinit sets (signoff sim, signoff run): a deck run by hand without it can give other results.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def corner_settings(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"no corner {name} in {LIMITS.name}: {sorted(corners)}")
    return corners[name]


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: the decks' header needs the kit's models ($PDK_ROOT/" + KIT + ")")
    folder = Path(root) / KIT
    if not (folder / "sky130.lib.spice").is_file():
        raise SystemExit(f"no {folder / 'sky130.lib.spice'}: PDK_ROOT does not hold the sky130A kit")
    return folder


def header(corner, settings, kit):
    """The models of the corner's process from the kit's .lib; where the corner's resistors and capacitors are not
    nominal, the kit's parameter files for them follow (a later .param wins; the kit's subcircuits they bring again
    are ignored, with a warning each), as signoff's own header takes them."""
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines = [f"* {corner}: the kit's models at process {settings['process']}, .temp, seed and the options of "
             f"{CONFIG.name}, as signoff writes them at run time",
             f'.lib "{kit / "sky130.lib.spice"}" {settings["process"]}']
    res, cap = settings.get("res", "nom"), settings.get("cap", "nom")
    if (res, cap) != ("nom", "nom"):
        if res == "nom" or cap == "nom":
            raise SystemExit(f"corner {corner}: the kit has res and cap files for both low or both high, not {res}/{cap}")
        lines += [f"* resistors {res}, capacitors {cap}",
                  f'.include "{kit / "continuous" / f"parameters_res_{res}.spice"}"',
                  f'.include "{kit / "continuous" / f"parameters_cap_{cap}.spice"}"',
                  f'.include "{kit / "rescap" / f"res_{res}__cap_{cap}.spice"}"',
                  f'.include "{kit / "rescap" / f"res_{res}__cap_{cap}__lin.spice"}"']
    lines += [f".option seed={SEED} {options}".rstrip(), f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    for path in [kit / "sky130.lib.spice"] + [Path(l.split('"')[1]) for l in lines if l.startswith(".include")]:
        if not path.is_file():
            raise SystemExit(f"no {path} in the kit")
    return "\n".join(lines) + "\n"


def cells():
    """Each leaf cell of the configuration, its schematic, and the DTC as drawn where make layout has extracted it,
    as signoff takes them; a deck includes the levels above (the analog top) itself."""
    names = [c["name"] for c in tomllib.loads(CONFIG.read_text())["cell"]]
    files = [spice.ROOT / "circuits" / f"{name}.spice" for name in names]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise SystemExit(f"no schematic for a cell of {CONFIG.name}: {missing}")
    if EXTRACTED.is_file():
        files = [EXTRACTED if p.name == "dtc.spice" else p for p in files]
        what = "the blocks' schematics, the DTC extracted from its layout"
    else:
        what = "the blocks' schematics, the DTC's too (make layout extracts the drawn one, which signoff runs)"
    return f"* the cells: {what}\n" + "".join(f'.include "{p}"\n' for p in files)


def main(bench, corner, out):
    settings = corner_settings(corner)
    kit = kit_folder()
    module = importlib.import_module(f"sulvo.benches.{bench}")
    if not hasattr(module, "decks"):
        raise SystemExit(f"bench {bench} lists no decks: sulvo/benches/{bench}.py has no decks()")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.sp"):   # the folder holds this bench's decks alone, not an earlier tree's too
        old.unlink()
    header_file = out / "header.spice"
    header_file.write_text(header(corner, settings, kit))
    netlist = out / "cells.spice"
    netlist.write_text(cells())
    (out / ".spiceinit").write_text("\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{spice.ROOT}' )"])
                                    + "\n")
    os.environ |= {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(settings["vdd"]),
                   "SIGNOFF_TEMP": str(settings["temp"]), "SIGNOFF_PROCESS": settings["process"],
                   "SIGNOFF_SEED": str(SEED), "SIGNOFF_DIR": str(out), "SIGNOFF_HEADER": str(header_file),
                   "SIGNOFF_NETLIST": str(netlist)}
    names = []
    for name, body in module.decks():
        spice.write_deck(name, body)
        names.append(name)
    if not names:
        raise SystemExit(f"bench {bench} listed no decks")
    print(f"{bench} at {corner}: {len(names)} deck{'s' * (len(names) > 1)} in {out}: {' '.join(names)}; "
          f"run one there with: cd {out} && ngspice -b {names[0]}.sp")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m sulvo.decks BENCH CORNER OUT")
    main(*sys.argv[1:])
