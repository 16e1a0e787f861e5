"""The sign-off's cell lists against the circuits: every bench gets each subcircuit its blocks instance, once.
The sign-off copies a listed block's schematic together with the listed children it instances (before it), and
includes a block given as `netlist` as it is; a child listed in the bench as well comes once more."""

import re
import tomllib

import pytest

from sulvo import spice

CONFIG = tomllib.loads((spice.ROOT / "signoff/sulvo.toml").read_text())
LIBRARY = {c["name"]: c for c in CONFIG["cell"]}
KIT = re.compile(r"^sky130_fd_pr__")


def defined(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def instanced(text):
    """Subcircuits that the x lines of a netlist name (the last field before any parameter or comment)."""
    names = set()
    for line in text.splitlines():
        if not re.match(r"(?i)^x", line):
            continue
        fields = [f for f in line.split("$")[0].split() if "=" not in f]
        if not KIT.match(fields[-1]):
            names.add(fields[-1])
    return names


def source(cell):
    return (spice.ROOT / LIBRARY[cell].get("netlist", f"circuits/{cell}.spice")).read_text()


def children(cell):
    """Blocks that a cell instances and its own file does not define."""
    text = source(cell)
    return instanced(text) - set(defined(text))


def definitions(cells):
    """Every .subckt of a bench's netlist, as the sign-off assembles it from the listed cells."""
    found = []
    for cell in cells:
        if "netlist" not in LIBRARY[cell]:
            found += [d for c in sorted(children(cell)) if c in LIBRARY for d in defined(source(c))]
        found += defined(source(cell))
    return found


def test_each_listed_cell_is_its_files_last_subcircuit_and_no_file_repeats_another():
    for cell in LIBRARY:
        assert defined(source(cell))[-1] == cell and defined(source(cell)).count(cell) == 1, cell
    names = [n for f in sorted((spice.ROOT / "circuits").glob("*.spice")) for n in defined(f.read_text())]
    assert len(names) == len(set(names)), "a subcircuit in two files: the project's decks include every file"


@pytest.mark.parametrize("bench", [b["name"] for b in CONFIG["bench"] if "cell" in b])
def test_a_bench_gets_every_subcircuit_of_its_blocks_once(bench):
    cells = next(b["cell"] for b in CONFIG["bench"] if b["name"] == bench)
    found = definitions(cells)
    twice = sorted({n for n in found if found.count(n) > 1})
    missing = sorted(set().union(*(children(c) for c in cells)) - set(found))
    assert not twice and not missing, f"{bench}: twice {twice}, missing {missing}"


def test_the_loop_deck_gets_the_analog_tops_blocks_once():
    loop = next(b["cell"] for b in CONFIG["bench"] if b["name"] == "loop")
    top = (spice.ROOT / "circuits/sulvo_analog.spice").read_text()
    found = definitions(loop) + defined(top)
    assert len(found) == len(set(found))
    assert instanced(top) | set().union(*(children(c) for c in loop)) <= set(found)


def test_the_drawn_dtc_deck_includes_each_fixture_once():
    deck = (spice.ROOT / "benches/dtc_codes_retimed.sp").read_text()
    files = re.findall(r'(?m)^\.include "@root@/circuits/(\w+)\.spice"', deck)
    assert len(files) == len(set(files))
    needed = set().union(*(children(c) for c in files)) - {"dtc"}
    assert needed <= set(files), f"dtc_codes_retimed: not included {sorted(needed - set(files))}"


def test_a_shared_child_listed_beside_its_parents_counts_twice():
    assert definitions(["mmd", "restart_hold"]).count("restart_hold") == 2
    assert "restart_hold" not in definitions(["dzd"])      # included as it is: its bench must list the child
    assert "restart_hold" in instanced("xrestart ckref restart hold holdb vdd vss restart_hold  $ shared\n")
    assert not instanced("xp a b c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n")
