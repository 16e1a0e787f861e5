"""Logic bench: the RTL (sulvo_logic, Icarus through cocotb) closed around the model's blocks at the three corners'
parameter sets (tests/cases/), self-checking; prints failures, cases run, the short-DTC flag and the hops."""

import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

from sulvo import logic_cases, spice


class BenchError(RuntimeError):
    """The bench could not run or its results could not be read."""


def run_cocotb(folder, cases=""):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog not found")
    from cocotb_tools.runner import get_runner
    results = Path(folder) / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted((spice.ROOT / "rtl").glob("*.sv")), hdl_toplevel="sulvo_logic",
                 build_dir=Path(folder) / "sim_build", timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel="sulvo_logic", test_module="sulvo.logic_cocotb",
                build_dir=Path(folder) / "sim_build", test_dir=folder,
                extra_env={"LOGIC_RESULTS": str(results), "LOGIC_CASES": cases,
                           "PYTHONPATH": os.pathsep.join([str(spice.ROOT), os.environ.get("PYTHONPATH", "")])})
    return read_results(results)


def read_results(path):
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise BenchError(f"no readable results in {path}: {err}")
    if not isinstance(results, list) or not results:
        raise BenchError(f"no case results in {path}")
    for r in results:
        if not {"name", "cycles", "failed", "figures"} <= set(r):
            raise BenchError(f"garbled case result in {path}: {r}")
    return results


def figures(results, cases=logic_cases.CASES):
    """Bench figures from the case results; a case that did not run counts as a failure."""
    by_name = {r["name"]: r for r in results}
    expected = {c.name: c for c in cases}
    failures = sum(len(r["failed"]) for r in results) + sum(1 for n in expected if n not in by_name)
    ran = sum(1 for n, c in expected.items() if n in by_name and by_name[n]["cycles"] == c.cycles)
    hops = [by_name[n]["figures"].get("hop_settled", 0) if n in by_name else 0
            for n, c in expected.items() if c.kind == "hop"]
    shorts = [by_name[n]["figures"].get("short_dtc_flagged", 0) if n in by_name else 0
              for n, c in expected.items() if c.kind == "short_dtc"]
    settle = [by_name[n]["figures"].get("hop_settle_us", math.nan) if n in by_name else math.nan
              for n, c in expected.items() if c.kind == "hop"]
    frac = [by_name[n]["figures"].get("frac_hop_settle_us", math.nan) if n in by_name else math.nan
            for n, c in expected.items() if c.kind == "frac_hop"]
    return {"failures": failures, "cases": ran, "short_dtc_flagged": int(bool(shorts) and all(shorts)),
            "hop_settled": int(bool(hops) and all(hops)),
            "hop_settle_worst_us": math.nan if any(math.isnan(v) for v in settle) else max(settle),
            "frac_hop_settle_us": math.nan if not frac or any(math.isnan(v) for v in frac) else max(frac)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    results = run_cocotb(folder)
    for r in results:
        print(f"case {r['name']}: {'; '.join(r['failed']) or 'passed'} {r['figures']}", file=sys.stderr)
    for name, value in figures(results).items():
        if name in ("hop_settle_worst_us", "frac_hop_settle_us") and math.isnan(value):   # no row: failures judge
            print(f"{name}: no value, a hop did not settle", file=sys.stderr)
            continue
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimError, OSError) as err:
        raise SystemExit(f"logic bench: {err}")
