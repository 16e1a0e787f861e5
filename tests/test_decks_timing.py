"""The dtc, dtc_step, dcc and dcc_ratios benches' plain decks: every deck their main() runs, written without running."""

import os
import re
import subprocess
import sys

import pytest

from sulvo import decks, spice

ROOT = spice.ROOT


@pytest.fixture
def clean_env():
    saved = dict(os.environ)
    yield
    os.environ.clear()
    os.environ.update(saved)


def written(bench, corner, out):
    decks.main(bench, corner, out)
    return {p.stem: p.read_text() for p in sorted(out.glob("*.sp"))}


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("bench, duty, sweep, names", [
    ("dtc", None, None, ["dtc_codes"]),
    ("dtc_step", None, None, ["step_fast", "step_slow"]),
    ("dtc_step", None, "full", ["step_fast_grid", "step_fast_targeted", "step_slow_grid", "step_slow_targeted"]),
    ("dcc", "0.4", None, ["dcc_loop"]),
    ("dcc", None, None, ["dcc_hold_in40", "dcc_hold_in60"]),
    ("dcc_ratios", None, None, [f"dcc_div{r}_in{d}" for r in (2, 4, 8) for d in (40, 60)]),
])
def test_decks_are_filled_and_hold_their_analysis(tmp_path, clean_env, corner, bench, duty, sweep, names):
    for key in ("SIGNOFF_DUTY_IN", "DTC_STEP_SWEEP", "SIGNOFF_DIV_RATIOS", "SIGNOFF_DIV_RUN_US"):
        os.environ.pop(key, None)
    if duty:
        os.environ["SIGNOFF_DUTY_IN"] = duty
    if sweep:
        os.environ["DTC_STEP_SWEEP"] = sweep
    found = written(bench, corner, tmp_path)
    assert sorted(found) == sorted(names)
    for name, text in found.items():
        assert not re.search(r"@\w+@", text), name
        assert text.startswith(f"* {name} at corner {corner}\n") and text.endswith("\n.end\n")
        assert len(re.findall(r"(?m)^\.tran ", text)) == 1, name
        assert re.search(r"(?m)^wrdata \S+\.dat ", text), name
        assert f'.include "{tmp_path}/header.spice"' in text
        # the fixed sections, in order
        marks = [text.index(f"\n* {s}") for s in ("include", "options", "sources", "block and loads", "analysis",
                                                   "measures")]
        assert marks == sorted(marks), name
    if "targeted" in "".join(found):
        assert "* schedule on nominal inputs" in found["step_fast_targeted"]


def test_corner_values_reach_the_decks(tmp_path, clean_env):
    os.environ.pop("SIGNOFF_DUTY_IN", None)
    cold = written("dtc_step", "ss_cold", tmp_path / "cold")
    assert "vdd vdd 0 1.71\n" in cold["step_fast"] and "pulse(1.71 0 " in cold["step_fast"]
    typical = written("dcc_ratios", "tt", tmp_path / "tt")
    # /2 is (s1, s0) = (0, 1): the PWLs carry the complement
    assert "vsel_s1 sel_s1_b 0 pwl(0 {1*vdd} " in typical["dcc_div2_in40"]
    assert "vsel_s0 sel_s0_b 0 pwl(0 {0*vdd} " in typical["dcc_div2_in40"]


def test_step_decks_ckref_rises_with_ckdiv_and_falls_before_the_idle(tmp_path, clean_env):
    os.environ.pop("DTC_STEP_SWEEP", None)
    from sulvo.benches import dtc_step
    text = written("dtc_step", "tt", tmp_path)["step_slow"]
    delay, ramp, _, high, period = re.search(r"(?m)^vref ref_src 0 pulse\(1.8 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)",
                                             text).groups()
    delay, high, period = float(delay), float(high), float(period)
    assert ramp == "100p" and period == dtc_step.PERIOD
    ckv_edge = dtc_step.FIRST + dtc_step.PERIOD   # period 1's sampling edge; ckdiv's source moves 0.4 ns before it
    ckdiv_move = ckv_edge - dtc_step.SETUP + 0.37e-12
    assert abs(delay + 50e-12 - (ckdiv_move + 25e-12)) < 1e-12   # the two ramps centred together
    assert abs(delay - ckdiv_move) > 20e-12                       # their breakpoints apart
    assert abs(delay + 100e-12 + high - (ckv_edge + 5.1e-9)) < 2e-12   # the fall 5.1 ns after the ckv edge
    assert f"{ckdiv_move:.6e} 1.8" in text                        # that ckdiv move is in the deck


def test_a_bad_duty_writes_no_deck(tmp_path, clean_env):
    os.environ["SIGNOFF_DUTY_IN"] = "0.9"
    with pytest.raises(spice.SimError, match="outside"):
        written("dcc", "tt", tmp_path)


@pytest.mark.parametrize("bench", ["dtc", "dtc_step", "dcc", "dcc_ratios"])
def test_make_deck_writes_the_benchs_decks(bench):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k != "DTC_STEP_SWEEP"}
    done = subprocess.run(["make", f"deck-{bench}", "CORNER=ss_cold", f"PYTHON={sys.executable}"], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    out = ROOT / f"build/decks/{bench}-ss_cold"
    assert any(out.glob("*.sp")) and f"{bench} at ss_cold" in done.stdout


@pytest.mark.parametrize("drawn", [False, True])
def test_dtc_deck_keeps_the_waves_it_writes(tmp_path, clean_env, monkeypatch, drawn):
    monkeypatch.setattr(sys, "argv", ["dtc.py"] + (["--drawn"] if drawn else []))
    written("dtc", "tt", tmp_path)
    text = (tmp_path / "dtc_codes.sp").read_text()
    assert ("xretime" in text) == drawn
    # the deck keeps only the saved waves: one the bench reads and the deck does not save would be missing
    saved = re.findall(r"(?m)^\.save (.+)$", text)
    wrote = re.findall(r"(?m)^wrdata \S+ (.+)$", text)
    assert len(saved) == len(wrote) == 1
    assert saved[0].split() == wrote[0].split() == ["v(ckdiv_rt)", "v(ckfb)", "i(vdtc)"]
