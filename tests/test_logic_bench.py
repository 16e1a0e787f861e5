"""Logic bench (sulvo/benches/logic.py, logic_cases.py): the judges on known signals, the figures from case results,
unreadable results, a missing Icarus, and the whole bench on the RTL."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sulvo.benches import logic, logic_cases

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


def result(name, failed=(), **figures):
    case = next(c for c in logic_cases.CASES if c.name == name)
    return {"name": name, "cycles": case.cycles, "failed": list(failed), "figures": figures}


def all_passed():
    out = []
    for c in logic_cases.CASES:
        extra = {"hop": {"hop_settled": 1, "hop_settle_us": 10.0}, "short_dtc": {"short_dtc_flagged": 1}}
        out.append(result(c.name, **extra.get(c.kind, {})))
    return out


def test_figures_all_passed():
    f = logic.figures(all_passed())
    assert f == {"failures": 0, "cases": 7, "short_dtc_flagged": 1, "hop_settled": 1, "hop_settle_worst_us": 10.0}


def test_figures_missing_and_failed_cases():
    results = [r for r in all_passed() if r["name"] != "hop_ff_hot"]
    results[0]["failed"] = ["not locked", "gain"]
    f = logic.figures(results)
    assert f["failures"] == 3 and f["cases"] == 6 and f["hop_settled"] == 0 and np.isnan(f["hop_settle_worst_us"])
    results = all_passed()
    results[-1]["figures"]["short_dtc_flagged"] = 0
    results[3]["cycles"] -= 1                                   # a case that stopped short
    f = logic.figures(results)
    assert f["short_dtc_flagged"] == 0 and f["cases"] == 6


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
    assert (f["cases"], f["short_dtc_flagged"], f["hop_settled"]) == (7, 1, 1)
