"""Flow bench: the logic (sulvo_top) through the stock OpenROAD flow on sky130hd, then sign-off timing at the slow and
the fast corner alone (5 % derate) and power at tt (50 MHz, 10 % toggles a net a cycle) on the routed database with
the flow's parasitics; prints the figures. Cells count without fill, tap and decap cells."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sulvo import spice

FLOW_DIR = spice.ROOT / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
           "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib"}
NUM_CORES = 3
# the third run took 86 minutes on 3 threads of a loaded machine, 68 of them in detailed route (doc/notes/flow.md)
FLOW_MINUTES = 150
STA_MINUTES = 10
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """The flow or its sign-off step did not run, or a report is missing or can't be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text(errors="replace")


def worst_slacks(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max then -min."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(rf"\s*worst slack (max|min) ({NUMBER})\s*", line)
        if not m or m.group(1) in found:
            raise FlowError(f"unexpected line in a worst-slack report: {line!r}")
        found[m.group(1)] = float(m.group(2))
    if set(found) != {"max", "min"}:
        raise FlowError(f"worst-slack report lacks {sorted({'max', 'min'} - set(found))}")
    return found["max"], found["min"]


def check_setup_clean(text):
    """check_setup -verbose lists unconstrained endpoints, loops, missing clocks and delays; rst_pin_n, a false path
    (sulvo_top.sdc), is the one port allowed without an input delay. Anything else it prints is a fault."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines == ["Warning: There is 1 input port missing set_input_delay.", "rst_pin_n"]:
        return
    if lines:
        raise FlowError(f"check_setup: {' '.join(lines[:3])}")


def drc_count(text):
    """Violations in the detailed router's DRC report (one 'violation type:' entry each); empty means none."""
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise FlowError("DRC report has text but no 'violation type:' entry")
    return count


def antenna_count(log):
    """Net and pin antenna violations of the last check_antennas in the detailed-route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("no check_antennas result (ANT-0001, ANT-0002) in the detailed-route log")
    return int(nets[-1]) + int(pins[-1])


def key_values(text, keys):
    """'key value' lines, each key once and nothing else."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(rf"\s*(\w+) ({NUMBER})\s*", line)
        if not m or m.group(1) not in keys or m.group(1) in found:
            raise FlowError(f"unexpected line in a cell report: {line!r}")
        found[m.group(1)] = float(m.group(2))
    if set(found) != set(keys):
        raise FlowError(f"cell report lacks {sorted(set(keys) - set(found))}")
    return found


def total_power_w(text):
    """Total power (W) from the 'Total' row of report_power: internal, switching, leakage, total, percent."""
    rows = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text)
    if len(rows) != 1:
        raise FlowError(f"power report has {len(rows)} 'Total' rows, expected one")
    internal, switching, leakage, total = map(float, rows[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise FlowError("power report's total is not the sum of its parts")
    return total


def run_logged(cmd, cwd, log, minutes, extra_env):
    env = dict(os.environ, **extra_env)
    start = time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env, text=True)
        try:
            proc.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            raise FlowError(f"{cmd[0]} had not finished after {minutes} minutes (see {log})")
    if proc.returncode != 0:
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} failed (exit {proc.returncode}, see {log})")
    return time.monotonic() - start


def run_flow(folder):
    """The stock flow from RTL to the final database in folder (WORK_HOME); earlier runs' files go first."""
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / sub, ignore_errors=True)
    flow_home = spice.env("FLOW_HOME")
    # abc hangs where TMPDIR is long
    return run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
                       f"WORK_HOME={folder}"], folder, folder / "flow.log", FLOW_MINUTES,
                      {"NUM_CORES": str(NUM_CORES), "TMPDIR": "/tmp"})


def run_sta(folder, corner):
    """Sign-off timing, power and cell counts at one corner alone; returns the report prefix."""
    out = folder / "sta" / corner
    out.parent.mkdir(exist_ok=True)
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "signoff_sta.tcl")],
               folder, f"{out}.log", STA_MINUTES,
               {"STA_RESULTS": str(folder / "results/sky130hd/sulvo_top/base"), "STA_LIB": str(LIB_DIR / CORNERS[corner]),
                "STA_SDC": str(FLOW_DIR / "sulvo_top.sdc"), "STA_OUT": str(out)})
    return out


def main():
    start = time.monotonic()
    folder = spice.folder().resolve()
    run_flow(folder)
    reports = folder / "reports/sky130hd/sulvo_top/base"
    logs = folder / "logs/sky130hd/sulvo_top/base"
    figures = {}
    for corner in ("slow", "fast"):
        out = run_sta(folder, corner)
        check_setup_clean(read_text(f"{out}_check.rpt"))
        setup, hold = worst_slacks(read_text(f"{out}_slack.rpt"))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        figures[f"worst_slack_{corner}_ns"] = min(setup, hold)
    out = run_sta(folder, "tt")
    figures["power_mw"] = 1e3 * total_power_w(read_text(f"{out}_power.rpt"))
    cells = key_values(read_text(f"{out}_cells.rpt"), ("cells", "cell_area_um2", "core_area_um2", "unrouted_nets"))
    figures["cells"] = cells["cells"]
    figures["core_area_um2"] = cells["core_area_um2"]
    figures["utilisation_pct"] = 100 * cells["cell_area_um2"] / cells["core_area_um2"]
    figures["violations"] = (drc_count(read_text(reports / "5_route_drc.rpt"))
                             + antenna_count(read_text(logs / "5_2_route.log")) + int(cells["unrouted_nets"]))
    for name, value in figures.items():
        spice.figure(name, value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow bench: {(time.monotonic() - start) / 60:.1f} min wall, {(used.ru_utime + used.ru_stime) / 60:.1f} min CPU",
          file=sys.stderr)


if __name__ == "__main__":
    main()
