"""Flow bench: the logic (sulvo_top) through the stock OpenROAD flow on sky130hd, then sign-off timing at the slow and
the fast corner alone (5 % derate) and power at tt on the routed database with the flow's parasitics, with the
switching activity of a gate-level run of the flow's netlist in tracking at 812.5 MHz (read_vcd); prints the
figures. Cells count without fill, tap and decap cells."""

import json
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
# eight threads at normal priority, ahead of the benches' ngspice runs (sulvo/spice.py), so that the flow's ~130
# CPU-minutes end well inside its 60-minute time-out while eight bench runs share the cores; the figures do not
# depend on the thread count (flow note)
NUM_CORES = 8
FLOW_MINUTES = 60
STA_MINUTES = 10
CELL_MODELS = [LIB_DIR.parent / "verilog" / name for name in ("primitives.v", "sky130_fd_sc_hd.v")]
# the activity run: a cold start from the register reset values, then the VCD over the last cycles, in tracking
ACTIVITY_CYCLES = 2048
ACTIVITY_WINDOW = 512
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


def annotated_share(text):
    """(pins annotated from the VCD, all pins) from report_activity_annotation: one 'origin count' line each."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*([a-z]+)\s+(\d+)\s*", line)
        if not m or m.group(1) in counts:
            raise FlowError(f"unexpected line in an activity annotation report: {line!r}")
        counts[m.group(1)] = int(m.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError("activity annotation report lacks its vcd or unannotated count")
    return counts["vcd"], sum(counts.values())


def tracking_check(rtl, gates, window):
    """The gate netlist's outputs equal the RTL's on every cycle of the same closed-loop run, and the loop is locked
    (in tracking) without error through the last window cycles; returns the first cycle of the lock that lasts."""
    if not rtl or len(rtl) != len(gates) or len(rtl) < window:
        raise FlowError(f"activity runs of {len(rtl)} and {len(gates)} cycles, a window of {window}")
    for k, (a, b) in enumerate(zip(rtl, gates)):
        if a != b:
            raise FlowError(f"gate netlist and RTL differ at cycle {k}: {b} against {a}")
    if not all(row["locked"] and not row["error"] for row in rtl[-window:]):
        raise FlowError("the loop is not locked without error through the activity window")
    start = len(rtl)
    while start > 0 and rtl[start - 1]["locked"]:
        start -= 1
    return start


def stage_times(logs):
    """(log name, wall s, CPU s) of each flow step from the 'Elapsed time ... CPU time' line its log ends with."""
    times = []
    for log in sorted(Path(logs).glob("[1-6]_*.log")):
        m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):(\d+\.\d+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+)",
                      log.read_text(errors="replace"))
        if not m:
            raise FlowError(f"no time line in {log}")
        hours, minutes, seconds, user, system = m.groups()
        times.append((log.stem, 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds), float(user) + float(system)))
    if not times:
        raise FlowError(f"no step logs in {logs}")
    return times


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


def run_sta(folder, corner, vcd=None, name=None):
    """Sign-off timing, power and cell counts at one corner alone, power with the VCD's activity if one is given
    (else 10 % toggles a net a cycle); returns the report prefix."""
    out = folder / "sta" / (name or corner)
    out.parent.mkdir(exist_ok=True)
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "signoff_sta.tcl")],
               folder, f"{out}.log", STA_MINUTES,
               {"STA_RESULTS": str(folder / "results/sky130hd/sulvo_top/base"), "STA_LIB": str(LIB_DIR / CORNERS[corner]),
                "STA_SDC": str(FLOW_DIR / "sulvo_top.sdc"), "STA_OUT": str(out), "STA_VCD": str(vcd or "")})
    return out


def run_activity(folder, netlist=None):
    """sulvo_top in Icarus closed around the model at tt (sulvo/flow_activity.py): the RTL, or with a gate
    netlist that netlist on the kit's functional cell models, writing the VCD of the last ACTIVITY_WINDOW cycles.
    Returns each cycle's outputs (and the VCD's path)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise FlowError("iverilog not found")
    from cocotb_tools.runner import Icarus

    class IcarusVcd(Icarus):
        """cocotb's Icarus runner passes vvp -none (no dump) without waves and -fst with them: VCD is wanted here."""
        def _test_command(self):
            return [[arg for arg in cmd if arg != "-none"] + ["-vcd"] for cmd in super()._test_command()]

    build = folder / ("activity_gates" if netlist else "activity_rtl")
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    results, vcd = build / "outputs.json", build / "activity.vcd"
    if netlist:
        sources, defines, plusargs = [Path(netlist), *CELL_MODELS], {"FUNCTIONAL": 1, "UNIT_DELAY": ""}, [f"+vcd={vcd}"]
    else:
        sources, defines, plusargs = sorted((spice.ROOT / "rtl").glob("*.sv")), {}, []
    runner = IcarusVcd()
    runner.build(sources=[*sources, FLOW_DIR / "activity_top.sv"], hdl_toplevel="activity_top", build_dir=build,
                 defines=defines, timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    runner.test(hdl_toplevel="activity_top", test_module="sulvo.flow_activity", build_dir=build,
                test_dir=build, plusargs=plusargs, log_file=build / "test.log",
                extra_env={"ACTIVITY_RESULTS": str(results), "ACTIVITY_CYCLES": str(ACTIVITY_CYCLES),
                           "ACTIVITY_WINDOW": str(ACTIVITY_WINDOW),
                           "PYTHONPATH": os.pathsep.join([str(spice.ROOT), os.environ.get("PYTHONPATH", "")])})
    return read_text(results), vcd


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
    results = folder / "results/sky130hd/sulvo_top/base"
    rtl, _ = run_activity(folder)
    gates, vcd = run_activity(folder, results / "1_2_yosys.v")
    figures["activity_lock_cycle"] = tracking_check(json.loads(rtl), json.loads(gates), ACTIVITY_WINDOW)
    out = run_sta(folder, "tt", vcd)
    figures["power_mw"] = 1e3 * total_power_w(read_text(f"{out}_power.rpt"))
    annotated, pins = annotated_share(read_text(f"{out}_activity.rpt"))
    figures["activity_annotated_pct"] = 100 * annotated / pins
    uniform = run_sta(folder, "tt", name="tt_uniform")
    figures["power_uniform_mw"] = 1e3 * total_power_w(read_text(f"{uniform}_power.rpt"))
    cells = key_values(read_text(f"{out}_cells.rpt"), ("cells", "cell_area_um2", "core_area_um2", "unrouted_nets"))
    figures["cells"] = cells["cells"]
    figures["core_area_um2"] = cells["core_area_um2"]
    figures["utilisation_pct"] = 100 * cells["cell_area_um2"] / cells["core_area_um2"]
    figures["violations"] = (drc_count(read_text(reports / "5_route_drc.rpt"))
                             + antenna_count(read_text(logs / "5_2_route.log")) + int(cells["unrouted_nets"]))
    for name, value in figures.items():
        spice.figure(name, value)
    for step, wall, cpu in stage_times(logs):
        print(f"  {step}: {wall / 60:.2f} min wall, {cpu / 60:.2f} min CPU", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow bench: {(time.monotonic() - start) / 60:.1f} min wall, {(used.ru_utime + used.ru_stime) / 60:.1f} min CPU",
          file=sys.stderr)


if __name__ == "__main__":
    main()
