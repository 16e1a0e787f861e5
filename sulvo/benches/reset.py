"""Reset test of the logic (sulvo_top: reset synchroniser, registers, loop logic) in Icarus: a bench written from the
top module's port list holds the reset pin low over five clock edges with every other input at a known value, then
runs; it counts output bits unknown after reset (x or z). A second run pulses the pin with the clock stopped, then
starts the clock, and counts output bits unknown on any cycle from the synchroniser's release on."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from sulvo import spice

TOP = "sulvo_top"
RESET = "rst_pin_n"
RELEASE = "rst_n"        # sulvo_top's synchronised reset: the logic runs from the edge at which it rises
RELEASE_BY = 16          # edges after the clock starts by which the synchroniser must have released
RESET_EDGES = 5          # pin low over five edges: the registers, the loop's presets through them, then the DTC map's two stages
RUN_CYCLES = 400         # cycles after release, inputs random (fixed seed) and known
SEED = 1
PORT = re.compile(r"^\s*(input|output)\s+logic\s+((?:signed\s+)?(?:\[[^\]]+\]\s*)*)(\w+)\s*,?\s*(//.*)?$")


class ResetError(RuntimeError):
    """The reset test could not run or its output could not be read."""


def ports(source, top=TOP, reset=RESET):
    """(direction, type text, name) of each port in the top module's ANSI header; any other line is an error."""
    text = Path(source).read_text()
    header = re.search(rf"^module\s+{top}\b[^(]*\((.*?)^\s*\);", text, re.M | re.S)
    if not header:
        raise ResetError(f"no module {top} header in {source}")
    found = []
    for line in header.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = PORT.match(line)
        if not match:
            raise ResetError(f"unparsed port line in {source}: {line.strip()}")
        found.append((match.group(1), match.group(2).strip(), match.group(3)))
    names = {name for _, _, name in found}
    if not {"clk", reset} <= names or not any(d == "output" for d, _, _ in found):
        raise ResetError(f"{top} needs clk, {reset} and at least one output")
    return found


def testbench(port_list, top=TOP, reset=RESET, release=None):
    """Bench text: every output bit checked after reset and on every cycle after its release. With a release net
    (inside the top) and +clock_stopped: the pin pulses before any clock edge, then the clock runs, and every
    output bit is checked on each cycle once that net is high."""
    decl = [f"  logic {kind + ' ' if kind else ''}{name};" for _, kind, name in port_list]
    inputs = [name for d, _, name in port_list if d == "input" and name not in ("clk", reset)]
    outputs = [name for d, _, name in port_list if d == "output"]
    randomise = "\n".join(f"    {name} = $urandom;" for name in inputs)
    count = " + ".join(f"$bits({name})" for name in outputs)
    unknown = "\n".join(f"    m = $countbits({name}, 1'bx, 1'bz); n += m;\n"
                        f"    if (report && m > 0) $display(\"unknown %0d of {name}: %b\", m, {name});" for name in outputs)
    cold = cold_start(reset, release, randomise)
    return f"""// Reset test of {top}, written by sulvo/benches/reset.py from the module's ports.
`timescale 1ns/1ps
module tb_reset_ports;
{chr(10).join(decl)}
  {top} dut (.*);
  bit clock_on = 1;
  always #10 if (clock_on) clk = ~clk;

  function automatic int unknown_bits(input bit report);
    int n = 0, m;
{unknown}
    return n;
  endfunction

  int unknown_before, after_reset, run_max, seed, release_edge;
  initial begin
    seed = {SEED};
    void'($urandom(seed));
{cold}
    clk = 0; {reset} = 0;
{randomise}
    #1 unknown_before = unknown_bits(0);
    repeat ({RESET_EDGES}) @(posedge clk);
    #1 after_reset = unknown_bits(1);
    run_max = 0;
    @(negedge clk) {reset} = 1;
    for (int k = 0; k < {RUN_CYCLES}; k++) begin
{randomise.replace("    ", "      ")}
      @(posedge clk); #1;
      if (unknown_bits(0) > run_max) run_max = unknown_bits(run_max == 0);
      @(negedge clk);
    end
    $display("reset_test before_first_edge=%0d after_reset=%0d run_max=%0d checked=%0d cycles=%0d",
             unknown_before, after_reset, run_max, {count}, {RUN_CYCLES});
    $finish;
  end
endmodule
"""


def cold_start(reset, release, randomise):
    """The +clock_stopped run's text: the pin pulses with the clock stopped, then the clock runs."""
    if release is None:
        return ""
    return f"""    if ($test$plusargs("clock_stopped")) begin
      clock_on = 0; clk = 0; {reset} = 1;
{randomise.replace("    ", "      ")}
      #1 unknown_before = unknown_bits(0);
      #5 {reset} = 0;
      #20 {reset} = 1;
      #5 clock_on = 1;
      run_max = 0; release_edge = -1;
      for (int k = 0; k < {RUN_CYCLES}; k++) begin
        @(posedge clk); #1;
        if (dut.{release} === 1'b1) begin
          if (release_edge < 0) release_edge = k + 1;
          if (unknown_bits(0) > run_max) run_max = unknown_bits(run_max == 0);
        end
        @(negedge clk);
{randomise.replace("    ", "        ")}
      end
      $display("reset_cold before_first_edge=%0d release_edge=%0d run_max=%0d cycles=%0d",
               unknown_before, release_edge, run_max, {RUN_CYCLES});
      $finish;
    end"""


def run(rtl_files, top_source, folder, top=TOP, reset=RESET, release=None):
    """Builds and runs the reset test; returns its counts. With release (a net inside the top that releases the
    logic, e.g. a reset synchroniser's output) the clock-stopped run counts too. A missing tool, a failed build,
    an unread result or a release that never comes raises ResetError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} not found")
    folder = Path(folder)
    bench = folder / "tb_reset_ports.sv"
    bench.write_text(testbench(ports(top_source, top, reset), top, reset, release))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), "-s", "tb_reset_ports",
                            *map(str, rtl_files), str(bench)], capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise ResetError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True, timeout=300)
    out = sim.stdout + sim.stderr
    (folder / "reset.log").write_text(out)
    found = re.findall(r"^reset_test before_first_edge=(\d+) after_reset=(\d+) run_max=(\d+) checked=(\d+) "
                       r"cycles=(\d+)$", out, re.M)
    if sim.returncode != 0 or len(found) != 1:
        raise ResetError(f"vvp gave no single result line (exit {sim.returncode}):\n{out}")
    before, after_reset, run_max, checked, cycles = map(int, found[0])
    if before == 0:
        raise ResetError("no output was unknown before the first edge: the bench cannot see an unknown")
    figures = {"unknown_outputs": max(after_reset, run_max), "unknown_after_reset": after_reset,
               "unknown_in_run": run_max, "outputs_checked": checked, "cycles_checked": cycles}
    if release is not None:
        cold = run_cold(folder)
        figures.update(cold)
        figures["unknown_outputs"] = max(figures["unknown_outputs"], cold["unknown_after_cold_release"])
    return figures


def run_cold(folder):
    """The clock-stopped run of the built bench: unknown output bits from the release on, and its edge."""
    sim = subprocess.run(["vvp", "-n", str(Path(folder) / "reset.vvp"), "+clock_stopped"], capture_output=True,
                         text=True, timeout=300)
    out = sim.stdout + sim.stderr
    (Path(folder) / "reset_cold.log").write_text(out)
    found = re.findall(r"^reset_cold before_first_edge=(\d+) release_edge=(-?\d+) run_max=(\d+) cycles=(\d+)$",
                       out, re.M)
    if sim.returncode != 0 or len(found) != 1:
        raise ResetError(f"vvp +clock_stopped gave no single result line (exit {sim.returncode}):\n{out}")
    before, release_edge, run_max, _ = map(int, found[0])
    if before == 0:
        raise ResetError("clock stopped: no output was unknown before the first edge: the bench cannot see one")
    if not 0 < release_edge <= RELEASE_BY:
        raise ResetError(f"clock stopped: the logic was not released within {RELEASE_BY} edges ({release_edge})")
    return {"unknown_after_cold_release": run_max, "cold_release_edge": release_edge}


def main():
    rtl = sorted((spice.ROOT / "rtl").glob("*.sv"))
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_"))
    figures = run(rtl, spice.ROOT / "rtl" / f"{TOP}.sv", folder, release=RELEASE)
    for name in ("unknown_outputs", "outputs_checked", "cycles_checked"):
        spice.figure(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (ResetError, spice.SimError, OSError, subprocess.TimeoutExpired) as err:
        raise SystemExit(f"reset bench: {err}")
