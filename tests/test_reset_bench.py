"""Reset bench (sulvo/benches/reset.py): known counts on the logic and on small designs, and the failures it must
not pass."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from sulvo.benches import reset

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

TWO_FLOPS = """// two output registers, only one of them reset
module two_flops (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] d,     // data
    output logic [3:0] held,
    output logic [2:0] loose
);
  always_ff @(posedge clk) begin
    if (!rst_n) held <= 4'd5; else held <= {held[1:0], d};
    loose <= loose + 3'd1;
  end
endmodule
"""


def design(tmp_path, text):
    source = tmp_path / "design.sv"
    source.write_text(text)
    return source


SYNC_PIPE = """// a reset synchroniser of STAGES stages and three register levels behind it, the last two without reset
module sync_pipe (
    input  logic       clk,
    input  logic       rst_pin_n,
    input  logic [3:0] d,     // data
    output logic [3:0] q
);
  logic [STAGES-1:0] stage;
  logic rst_n;
  logic [3:0] a, b;
  always_ff @(posedge clk or negedge rst_pin_n) begin
    if (!rst_pin_n) begin stage <= '0; rst_n <= 1'b0; end
    else begin stage <= {stage, 1'b1}; rst_n <= stage[STAGES-1]; end
  end
  always_ff @(posedge clk) begin
    if (!rst_n) a <= 4'd5; else a <= d;
    b <= a;
    q <= b;
  end
endmodule
"""


def sync_pipe(tmp_path, stages):
    return design(tmp_path, SYNC_PIPE.replace("STAGES-1", str(stages - 1)))


def test_clock_stopped_known_answers(tmp_path):
    """Pin pulsed with the clock stopped: one stage releases on the second edge, with q two levels from known
    (4 bits unknown); two stages release on the third, q known."""
    source = sync_pipe(tmp_path, 1)
    figures = reset.run([source], source, tmp_path, top="sync_pipe", reset="rst_pin_n", release="rst_n")
    assert (figures["cold_release_edge"], figures["unknown_after_cold_release"]) == (2, 4)
    assert figures["unknown_after_reset"] == 0 and figures["unknown_outputs"] == 4
    source = sync_pipe(tmp_path, 2)
    figures = reset.run([source], source, tmp_path, top="sync_pipe", reset="rst_pin_n", release="rst_n")
    assert (figures["cold_release_edge"], figures["unknown_after_cold_release"], figures["unknown_outputs"]) == (3, 0, 0)


def test_clock_stopped_no_release_raises(tmp_path):
    source = design(tmp_path, SYNC_PIPE.replace("STAGES-1", "1").replace("rst_n <= stage[1];", "rst_n <= 1'b0;"))
    with pytest.raises(reset.ResetError, match="not released"):
        reset.run([source], source, tmp_path, top="sync_pipe", reset="rst_pin_n", release="rst_n")


def test_logic_counts(tmp_path):
    figures = reset.run(RTL, ROOT / "rtl/sulvo_top.sv", tmp_path, release=reset.RELEASE)
    assert figures["unknown_outputs"] == 0 and figures["unknown_after_cold_release"] == 0
    assert figures["cold_release_edge"] == 6          # the synchroniser: six edges in reset
    # prdata 32, pready, pslverr, coarse 9, fine 8, p 5, dc 5, df 7, restart, postdiv_sel 2, locked, error
    assert figures["outputs_checked"] == 73


def test_loop_logic_counts(tmp_path):
    figures = reset.run(RTL, ROOT / "rtl/sulvo_logic.sv", tmp_path, top="sulvo_logic", reset="rst_n")
    assert figures["unknown_outputs"] == 0
    # coarse 9, fine 8, p 5, dc 5, df 7, restart, locked, lol, fa_active, error, cal_error, state 3, gains 16 + 12,
    # stage weights 5 x 16
    assert figures["outputs_checked"] == 151


def test_unreset_register_counted(tmp_path):
    source = design(tmp_path, TWO_FLOPS)
    figures = reset.run([source], source, tmp_path, top="two_flops", reset="rst_n")
    assert figures["outputs_checked"] == 7
    assert figures["unknown_after_reset"] == 3          # loose counts from its unknown start
    assert figures["unknown_outputs"] == 3


def test_reset_value_lost_in_run(tmp_path):
    """An output that turns unknown only after release is counted too."""
    source = design(tmp_path, TWO_FLOPS.replace("loose <= loose + 3'd1;", "loose <= rst_n ? 3'bx0x : 3'd0;"))
    figures = reset.run([source], source, tmp_path, top="two_flops", reset="rst_n")
    assert figures["unknown_after_reset"] == 0
    assert figures["unknown_in_run"] == 2 and figures["unknown_outputs"] == 2


def test_build_failure_raises(tmp_path):
    source = design(tmp_path, TWO_FLOPS.replace("endmodule", "endmodul"))
    with pytest.raises(reset.ResetError, match="iverilog failed"):
        reset.run([source], source, tmp_path, top="two_flops", reset="rst_n")


def test_unparsed_port_raises(tmp_path):
    source = design(tmp_path, TWO_FLOPS.replace("output logic [2:0] loose", "output reg [2:0] loose"))
    with pytest.raises(reset.ResetError, match="unparsed port line"):
        reset.run([source], source, tmp_path, top="two_flops", reset="rst_n")


def test_blind_bench_raises(tmp_path):
    """Outputs known before any edge: the bench could not tell an unknown, so it refuses."""
    text = TWO_FLOPS.replace("always_ff @(posedge clk) begin", "assign held = {d, d}; assign loose = {d, 1'b0};\n"
                             "  always_ff @(posedge clk) begin").replace(
        "    if (!rst_n) held <= 4'd5; else held <= {held[1:0], d};\n    loose <= loose + 3'd1;\n", "")
    source = design(tmp_path, text)
    with pytest.raises(reset.ResetError, match="cannot see an unknown"):
        reset.run([source], source, tmp_path, top="two_flops", reset="rst_n")


def test_garbled_output_raises(tmp_path, monkeypatch):
    real_run = subprocess.run

    def garbled(cmd, **kwargs):
        if cmd[0] == "vvp":
            return subprocess.CompletedProcess(cmd, 0, "reset_test before_first_edge=3 after_reset=zero\n", "")
        return real_run(cmd, **kwargs)

    monkeypatch.setattr(reset.subprocess, "run", garbled)
    with pytest.raises(reset.ResetError, match="no single result line"):
        reset.run(RTL, ROOT / "rtl/sulvo_top.sv", tmp_path)


def test_missing_icarus_fails_the_bench(tmp_path):
    env = {**os.environ, "PATH": str(Path(sys.executable).parent), "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(tmp_path)}
    if (Path(sys.executable).parent / "iverilog").exists():
        pytest.fail("iverilog sits beside python: this test can't hide it")
    result = subprocess.run([sys.executable, "-m", "sulvo.benches.reset"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert "unknown_outputs" not in result.stdout
