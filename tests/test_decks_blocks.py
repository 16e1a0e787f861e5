"""The block benches' plain decks (dco, dco_top, divider, divider_rates, postdiv, power, detector): decks() and make
deck-NAME."""

import re
import subprocess

import pytest

from sulvo import decks, spice

DECKS = {"dco": ["dco_bands", "dco_fine", "dco_500", "dco_start_slowest"], "dco_top": ["dco_top"],
         "divider": ["divider_pre", "divider_1", "divider_2", "divider_dtc", "divider_restart"],
         "divider_rates": ["divider_pre_500", "divider_500", "divider_pre_1000", "divider_1000"],
         "postdiv": ["postdiv"], "power": ["power_scan", "power"], "detector": ["detector_coarse", "detector_fine"]}
SECTIONS = ["* include", "* sources", "* block and loads", "* analysis", "* measures"]
KEYS = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_SEED", "SIGNOFF_DIR",
        "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


def written(bench, corner, tmp_path, monkeypatch):
    for key in KEYS:                      # decks.main sets these; monkeypatch puts them back
        monkeypatch.setenv(key, "unset")
    decks.main(bench, corner, tmp_path)
    return {p.stem: p.read_text() for p in tmp_path.glob("*.sp")}


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("bench", sorted(DECKS))
def test_decks_are_filled_and_hold_their_analysis(bench, corner, tmp_path, monkeypatch):
    found = written(bench, corner, tmp_path, monkeypatch)
    assert sorted(found) == sorted(DECKS[bench])
    for name, text in found.items():
        assert not re.search(r"@\w+@", text), f"{name}: a field left unfilled"
        assert text.startswith(f"* {name} at corner {corner}\n") and text.endswith("\n.end\n")
        assert re.search(r"(?m)^\.tran \S+ \S+", text), f"{name}: no .tran"
        assert f'.include "{tmp_path / "header.spice"}"' in text
        lines = text.splitlines()
        places = [lines.index(s) for s in SECTIONS]
        assert places == sorted(places), f"{name}: sections out of order"
        assert re.search(r"(?m)^wrdata ", text) and re.search(r"(?m)^\.endc$", text)


def test_filled_values_follow_the_corner_and_the_switches(tmp_path, monkeypatch):
    dco = written("dco", "ss_cold", tmp_path / "dco", monkeypatch)
    assert "vdd vdd 0 PWL(0 0 5n 1.71)" in dco["dco_bands"]
    assert "wrdata dco_fine.dat v(ckv) v(xdco.n3) i(vdco)" in dco["dco_fine"]
    div = written("divider", "tt", tmp_path / "div", monkeypatch)
    div |= written("divider_rates", "tt", tmp_path / "rates", monkeypatch)
    # the DTC deck drives the DTC itself, the others its input-size stand-in; only the loop rates probe the register
    assert re.search(r"(?m)^xdtc ckdiv_rt ", div["divider_dtc"]) and re.search(r"(?m)^\* xload ", div["divider_dtc"])
    assert re.search(r"(?m)^xload ckdiv_rt ", div["divider_1"]) and re.search(r"(?m)^\* xdtc ", div["divider_1"])
    assert "v(xmmd.pr4b)" in div["divider_500"] and "v(xmmd.pr4b)" not in div["divider_2"]
    assert "PULSE(0 1.8 0 60p 60p 9.4000e-10 2.0000e-09)" in div["divider_500"]
    assert re.search(r"(?m)^\* nominal", div["divider_1"]) and not re.search(r"(?m)^\* nominal", div["divider_pre"])
    # the restart deck drives both restart pins from the logic's timing; the other decks tie them low
    restart = div["divider_restart"]
    assert re.search(r"(?m)^xmmd ckv p0 p1 p2 p3 p4 ckref restart ckdiv ", restart)
    assert re.search(r"(?m)^xdzd ckref ckfb restart dz_out dz_sign ", restart)
    assert "vref ref_src 0 PULSE(0 1.8 8.0000e-09 1n 1n 9n 20n)" in restart
    assert len(re.findall(r"(?m)^\+ \S+ 0 \S+ 1\.8 \S+ 1\.8 \S+ 0\)?$", restart)) == 4   # four restarts, one cycle each
    assert re.search(r"(?m)^xmmd ckv p0 p1 p2 p3 p4 0 0 ckdiv ", div["divider_1"])
    power = written("power", "tt", tmp_path / "power", monkeypatch)
    assert re.search(r"(?m)^\* coarse 63: nominal", power["power"])
    # coarse 63 = bits 0-5; fine 128 = bit 7
    assert ("vc0 c0 0 1.8\nvc1 c1 0 1.8\nvc2 c2 0 1.8\nvc3 c3 0 1.8\nvc4 c4 0 1.8\nvc5 c5 0 1.8\nvc6 c6 0 0" in power["power"]
            and "vf7 f7 0 1.8\n" in power["power"] and "vf6 f6 0 0\n" in power["power"])
    top = written("dco_top", "ff_hot", tmp_path / "top", monkeypatch)["dco_top"]
    assert re.search(r"(?m)^\* held: DCO 511/255, N = 10,", top)
    # every bank bit on; N = 10 = bits 1 and 3; the run long enough for two 16-period means at 460 MHz
    assert all(f"vc{j} c{j} 0 1.89\n" in top for j in range(9)) and all(f"vf{j} f{j} 0 1.89\n" in top for j in range(8))
    assert "vp0 p0 0 0\nvp1 p1 0 1.89\nvp2 p2 0 0\nvp3 p3 0 1.89\nvp4 p4 0 0\n" in top
    assert re.search(r"(?m)^\.tran 20p 8\.5000e-08 0 20p$", top) and "cload clk_out 0 200f" in top


def test_a_field_missing_from_a_deck_call_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimError, match="without values"):
        spice.template("postdiv_ratios", header="h", cells="c")


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_make_deck_writes_the_decks(bench):
    done = subprocess.run(["make", "-s", f"deck-{bench}", "CORNER=tt"], cwd=spice.ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    out = spice.ROOT / "build/decks" / f"{bench}-tt"
    assert sorted(p.stem for p in out.glob("*.sp")) == sorted(DECKS[bench])
