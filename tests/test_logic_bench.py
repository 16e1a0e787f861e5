"""Logic bench (sulvo/benches/logic.py, sulvo/logic_cases.py): the judges on known signals, the figures from case
results, unreadable results, a missing Icarus, and the whole bench on the RTL."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sulvo import logic_cases
from sulvo.benches import logic

ROOT = Path(__file__).resolve().parent.parent


def feedback(periods):
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_settle_cycle_known_answer():
    """+300 ppm for 100 cycles, then exact: the 16-cycle mean is within 100 ppm once 11 of its 16 are exact."""
    t_fb = feedback([20e-9 * (1 + 300e-6)] * 100 + [20e-9] * 200)
    assert logic_cases.settle_cycle(t_fb, 0) == 100 - 16 + 11
    t_fb = feedback([20e-9 * (1 - 300e-6)] * 100 + [20e-9] * 200)     # the other sign
    assert logic_cases.settle_cycle(t_fb, 0) == 100 - 16 + 11
    assert logic_cases.settle_cycle(feedback([20e-9 * 1.0002] * 300), 0) is None   # 200 ppm: never
    assert logic_cases.settle_cycle(feedback([20e-9 * 1.00005] * 300), 0) == 0     # 50 ppm: from the start
    with pytest.raises(ValueError):
        logic_cases.settle_cycle(feedback([20e-9] * 10), 0)


def hop_rows(settle_at, cycles=3000, write=1200):
    periods = [20e-9] * write + [20e-9 * 1.01] * (settle_at - write) + [20e-9] * (cycles - settle_at)
    t_fb = feedback(periods)[:cycles]
    return [{"t_fb": t, "locked": 1, "error": 0, "state": 4, "gain": 0, "cal_error": 0} for t in t_fb]


def test_hop_judge_30_us():
    case = next(c for c in logic_cases.CASES if c.kind == "hop")
    failed, figures = logic_cases.judge(case, hop_rows(1200 + 1000))      # 20 us of 1 % error
    assert not failed and figures["hop_settled"] == 1 and 19.5 < figures["hop_settle_us"] < 20.5
    failed, figures = logic_cases.judge(case, hop_rows(1200 + 2000))      # 40 us
    assert failed and figures["hop_settled"] == 0


FRAC = next(c for c in logic_cases.CASES if c.kind == "frac_hop")


def frac_rows(settle_at=1200 + 800, rescale=None, final=None, cal_error_at=None, state_at=None, lms=True):
    """Rows of a fractional hop: 1 % off frequency from the write to settle_at; the gain rescaled 18 cycles
    after the write (to rescale, default old * N_old / N_new), stepped by the LMS, ending at final."""
    c = logic_cases.corner(FRAC.corner)
    old = round(1 / (FRAC.n * 50e6) / c["tap"] * 2**11)
    ideal = 1 / (FRAC.n_to * 50e6) / c["tap"] * 2**11
    rescale = old * FRAC.n / FRAC.n_to if rescale is None else rescale
    final = ideal if final is None else final
    write, cycles = FRAC.write_cycle, FRAC.cycles
    gain = np.full(cycles, float(old))
    gain[write + 18:] = np.linspace(rescale, final, cycles - write - 18) if lms else rescale
    gain[write + 18] = rescale
    rows = []
    for k, t in enumerate(hop_rows(settle_at, cycles, write)):
        flag = int(cal_error_at is not None and k >= cal_error_at)
        rows.append({**t, "gain": float(np.round(gain[k])), "cal_error": flag, "state": 3 if k == state_at else 4})
    return rows


def test_frac_hop_judge_known_answers():
    failed, figures = logic_cases.judge(FRAC, frac_rows())
    assert not failed and 15.5 < figures["frac_hop_settle_us"] < 16.5
    assert abs(figures["frac_hop_rescale_error_pct"]) < 0.01 and abs(figures["frac_hop_gain_error_pct"]) < 0.01
    old = frac_rows()[FRAC.write_cycle - 1]["gain"]
    bad = {"hop not within 100 ppm in 30 us": dict(settle_at=FRAC.write_cycle + 1600),
           "gain rescaled to": dict(rescale=old * FRAC.n_to / FRAC.n),              # the ratio upside down
           "no gain rescale": dict(rescale=old, final=old),
           "DTC gain": dict(final=2 * frac_rows()[-1]["gain"]),
           "cal_error raised": dict(cal_error_at=2500),
           "left tracking": dict(state_at=1500),
           "LMS idle": dict(lms=False, final=0)}
    for says, change in bad.items():
        failed, _ = logic_cases.judge(FRAC, frac_rows(**change))
        assert any(says in f for f in failed), (says, failed)
    rows = frac_rows()
    rows[FRAC.write_cycle - 1]["locked"] = 0
    assert "not locked before the hop" in logic_cases.judge(FRAC, rows)[0]
    rows = frac_rows()
    rows[-10]["locked"] = 0
    assert "not relocked after the hop" in logic_cases.judge(FRAC, rows)[0]


def test_parameter_set_bank_spans_the_bench_range():
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import make_logic_cases
    for figures in make_logic_cases.FIGURES.values():
        c = make_logic_cases.case("x", figures)
        period = logic_cases.period_model(c)
        assert abs(period(0, 0) * figures["f_fast"] - 1) < 1e-9
        assert abs(period(511, 255) * figures["f_slow"] - 1) < 1e-9
    with pytest.raises(ValueError):
        make_logic_cases.coarse_step(500e6, 1000e6)      # swapped ends


def result(name, failed=(), **figures):
    case = next(c for c in logic_cases.CASES if c.name == name)
    return {"name": name, "cycles": case.cycles, "failed": list(failed), "figures": figures}


def all_passed():
    out = []
    for c in logic_cases.CASES:
        extra = {"hop": {"hop_settled": 1, "hop_settle_us": 10.0}, "short_dtc": {"short_dtc_flagged": 1},
                 "frac_hop": {"frac_hop_settle_us": 15.0}}
        out.append(result(c.name, **extra.get(c.kind, {})))
    return out


def test_figures_all_passed():
    f = logic.figures(all_passed())
    assert f == {"failures": 0, "cases": 9, "short_dtc_flagged": 1, "hop_settled": 1, "hop_settle_worst_us": 10.0,
                 "frac_hop_settle_us": 15.0}


def test_figures_missing_and_failed_cases():
    results = [r for r in all_passed() if r["name"] != "hop_ff_hot"]
    results[0]["failed"] = ["not locked", "gain"]
    f = logic.figures(results)
    assert f["failures"] == 3 and f["cases"] == 8 and f["hop_settled"] == 0 and np.isnan(f["hop_settle_worst_us"])
    results = all_passed()
    next(r for r in results if r["name"] == "short_dtc_tt")["figures"]["short_dtc_flagged"] = 0
    results[3]["cycles"] -= 1                                   # a case that stopped short
    f = logic.figures(results)
    assert f["short_dtc_flagged"] == 0 and f["cases"] == 8
    results = [r for r in all_passed() if r["name"] != "frac_hop_ff_hot"]
    f = logic.figures(results)
    assert f["failures"] == 1 and f["cases"] == 8 and np.isnan(f["frac_hop_settle_us"])


def test_unreadable_results(tmp_path):
    for text in ("", "[]", "{\"name\": 1}", "[{\"name\": \"x\"}]", "not json"):
        (tmp_path / "r.json").write_text(text)
        with pytest.raises(logic.BenchError):
            logic.read_results(tmp_path / "r.json")
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "missing.json")


def test_missing_icarus_fails_the_bench(tmp_path):
    if (Path(sys.executable).parent / "iverilog").exists():
        pytest.fail("iverilog sits beside python: this test can't hide it")
    env = {**os.environ, "PATH": str(Path(sys.executable).parent), "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "sulvo.benches.logic"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "iverilog not found" in result.stderr and "failures" not in result.stdout


def test_bench_on_the_rtl(tmp_path):
    results = logic.run_cocotb(tmp_path)
    f = logic.figures(results)
    assert f["failures"] == 0, json.dumps(results, indent=1)
    assert (f["cases"], f["short_dtc_flagged"], f["hop_settled"]) == (9, 1, 1)
