"""The makefiles: a target for every bench of signoff/sulvo.toml, and make help listing each target one line a target."""

import re
import subprocess
import tomllib

import pytest

from sulvo import spice

ROOT = spice.ROOT
CONFIG = tomllib.loads((ROOT / "signoff/sulvo.toml").read_text())
BENCHES = {b["name"]: "no_corners" in b for b in CONFIG["bench"]}
# benches that a makefile of their own runs by another rule (none)
OWN_RULES = set()


def make(*args):
    done = subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def help_lines():
    lines = make("help").splitlines()
    return {line.split()[0]: line for line in lines if line.strip()}


@pytest.mark.parametrize("bench", sorted(set(BENCHES) - OWN_RULES))
def test_every_bench_runs_through_signoff_sim(bench):
    commands = make("-n", bench, "CORNER=ss_cold").splitlines()
    if BENCHES[bench]:
        assert commands[-1] == f"signoff sim signoff/sulvo.toml {bench} --out build/sim/{bench}"
    else:
        assert commands[-1] == f"signoff sim signoff/sulvo.toml {bench} --corner ss_cold --out build/sim/{bench}-ss_cold"


def test_every_bench_is_in_make_help():
    lines = help_lines()
    for bench in BENCHES:
        assert bench in lines, f"make help has no line for the bench {bench}"


def test_every_named_rule_has_a_help_line():
    lines = help_lines()
    rules = set()
    for path in [ROOT / "Makefile", *sorted((ROOT / "mk").glob("*.mk"))]:
        for line in path.read_text().splitlines():
            found = re.match(r"^([A-Za-z][\w.%-]*(?: +[\w.%-]+)*):(?!=)", line)
            if found:
                rules.update(found.group(1).split())
    assert rules and rules <= set(lines), f"not in make help: {sorted(rules - set(lines))}"


def test_help_expands_the_lists_and_keeps_the_text():
    lines = help_lines()
    assert "build/decks/postdiv-c" in lines["deck-postdiv"]
    assert "dtc-step-full-ss_cold" in lines and "{" not in "".join(lines.values())


def test_every_bench_with_decks_has_a_deck_target():
    lines = help_lines()
    with_decks = {p.stem for p in (ROOT / "sulvo/benches").glob("*.py") if "\ndef decks(" in p.read_text()}
    assert with_decks and {f"deck-{b}" for b in with_decks} <= set(lines)


def test_every_module_and_script_a_recipe_runs_is_there():
    import importlib.util
    text = "\n".join(p.read_text() for p in [ROOT / "Makefile", *sorted((ROOT / "mk").glob("*.mk"))])
    modules = set(re.findall(r"-m ((?:sulvo|model)\.[\w.]+)", text))
    scripts = set(re.findall(r"\$\(PYTHON\) ((?:doc|layout)/\w+\.py)", text))
    assert modules and scripts
    assert [m for m in sorted(modules) if importlib.util.find_spec(m) is None] == []
    assert [s for s in sorted(scripts) if not (ROOT / s).is_file()] == []
