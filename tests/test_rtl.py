"""Loop logic tests: the directed RTL benches (Icarus, one under Verilator), lint, and the d_cosim smoke deck."""

import importlib
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
BENCHES = ["dsm", "dtc_map", "bb_filter", "fa_filter", "lock_detect", "band_search", "sequencer", "lms", "regs", "reset", "recovery", "logic",
           "top"]
COSIM_DIR = ROOT / "build" / "cosim"


def run(cmd, cwd, timeout=300):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def check_bench_output(name, result):
    out = result.stdout + result.stderr
    assert result.returncode == 0, out
    assert "FAIL" not in out, out
    assert re.search(rf"^PASS tb_{name}: \d+ checks", out, re.M), out


@pytest.mark.parametrize("name", BENCHES)
def test_bench_icarus(name, tmp_path):
    vvp = tmp_path / f"tb_{name}.vvp"
    build = run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-o", str(vvp), "-s", f"tb_{name}",
                 *RTL, str(ROOT / f"tests/rtl/tb_{name}.sv")], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    check_bench_output(name, run(["vvp", "-n", str(vvp)], tmp_path))


def test_reset_figures(tmp_path):
    vvp = tmp_path / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-o", str(vvp), "-s", "tb_reset",
         *RTL, str(ROOT / "tests/rtl/tb_reset.sv")], tmp_path)
    out = run(["vvp", "-n", str(vvp)], tmp_path).stdout
    assert re.search(r"^reset\.unknown_outputs = 0$", out, re.M), out
    checked = re.search(r"^reset\.outputs_checked = (\d+)$", out, re.M)
    assert checked and int(checked.group(1)) >= 24, out


def restart_driver_is_a_flop(source, top):
    """Yosys: is the module's restart output driven straight from a flip-flop (no gate between)?"""
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found")
    result = run(["yosys", "-q", "-p", f"read_verilog -sv {ROOT / 'rtl/clock_gate.sv'} {source}; prep -top {top}; "
                  "select -assert-count 1 o:restart %ci1 t:$*dff* %i"], ROOT)
    return result.returncode == 0


def test_restart_from_a_flop(tmp_path):
    """The divider and the dead-zone PFD take restart asynchronously: it leaves band_search from a flop, not from
    a decode of its counter (which may glitch). The check fails on a decoded output."""
    assert restart_driver_is_a_flop(ROOT / "rtl/band_search.sv", "band_search")
    decoded = tmp_path / "decoded.sv"
    decoded.write_text("module decoded (input logic clk, input logic [1:0] d, output logic restart);\n"
                       "  logic [1:0] count;\n  always_ff @(posedge clk) count <= d;\n"
                       "  assign restart = count == 2'd1;\nendmodule\n")
    assert not restart_driver_is_a_flop(decoded, "decoded")


@pytest.mark.parametrize("top", ["sulvo_logic", "sulvo_top"])
def test_lint(top):
    result = run(["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM",
                  "--top-module", top, *RTL], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_bench_verilator(tmp_path):
    """The top-level bench again under Verilator, the simulator d_cosim runs."""
    build = run(["verilator", "--binary", "--build-jobs", "2", "--timing", "--timescale", "1ns/1ps", "-Wno-lint", "-Wno-style", f"-I{ROOT / 'tests/rtl'}",
                 "--top-module", "tb_logic", "--Mdir", str(tmp_path / "obj"), "-o", "tb_logic",
                 *RTL, str(ROOT / "tests/rtl/tb_logic.sv")], tmp_path, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    check_bench_output("logic", run([str(tmp_path / "obj" / "tb_logic")], tmp_path))


# ---------- d_cosim ----------

@pytest.fixture(scope="module")
def cosim_library():
    result = run(["make", "-f", "mk/cosim.mk", "cosim"], ROOT, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return COSIM_DIR / "sulvo_cosim.so"


def run_smoke(folder, preset):
    """Runs the smoke deck in a folder one level below build/cosim (the deck loads ../sulvo_cosim.so)."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if preset:
        shutil.copy(ROOT / "tests/rtl/cosim_smoke.hex", folder / "preset.hex")
    return run(["ngspice", "-b", str(ROOT / "tests/rtl/cosim_smoke.sp")], folder, timeout=120)


def dtc_code(acc, gain_taps, fine_per_tap, weights):
    # u12.4 fine LSBs: the residue's top 15 bits times the product's top 18 (u12.6)
    remainder = (acc >> 5) * (gain_taps * fine_per_tap >> 10) >> 17
    taken = [0] * 5
    for k in (4, 3, 2, 1, 0):                          # MSB first against the stage weights
        taken[k] = remainder >= weights[k]
        remainder -= weights[k] if taken[k] else 0
    return sum(bit << k for k, bit in enumerate(taken)), min(127, (remainder + 8) >> 4)


def preset_rules(words, detector_rows):
    """The preset start's codes under the logic's arithmetic, written apart from model/loop.py: one row a cycle,
    (coarse, fine, p, dc, df, fa_active), row 0 the presets in reset, then one row for each detector row
    (early, dz_out, dz_sign) after reset's release."""
    (fcw, coarse, fine, acc, gain_taps, fine_per_tap, alpha_acq, beta_acq, alpha_trk, beta_trk, beta_trk_frac,
     gear_cycles, lambda_, fa_enable, kick_cycle, kick_value, *weights) = words
    kick_value -= (kick_value >> 20) << 21                           # 21-bit two's complement
    fcw_int, fcw_frac = fcw >> 20, fcw & 0xFFFFF
    integ, residue, quiet, track, holdoff = fine << 8, 0, 0, False, 0
    p = max(8, fcw_int)
    rows = [(coarse, fine, p, *dtc_code(acc, gain_taps, fine_per_tap, weights), 0)]
    waiting = [rows[0][2:5]] * 2    # p and the DTC code leave two edges after the modulator's step
    for cycle, (early, dz_out, dz_sign) in enumerate(detector_rows):
        held = cycle < 2     # their feedback edges still run on the presets: filters, aid and window count hold
        dz_out = dz_out and not held
        room = coarse < 511 if dz_sign else coarse > 0
        step = bool(fa_enable) and dz_out and holdoff == 0 and room
        holdoff = 4 if step else max(0, holdoff - 1)
        jump = (lambda_ if dz_sign else -lambda_) if step else 0
        jump += kick_value if cycle == kick_cycle else 0
        total = acc + fcw_frac + jump
        acc = total & 0xFFFFF
        p = min(31, max(8, fcw_int + (total >> 20)))
        tracking = track and not dz_out
        # proportional steps in 2^-8 LSB: tracking's whole LSBs and sixteenths
        alpha, prop = (alpha_trk, beta_trk << 8 | beta_trk_frac << 4) if tracking else (alpha_acq, beta_acq << 8)
        if not held:
            integ = min(0xFFFF, integ + alpha) if early else max(0, integ - alpha)
            level = min(0xFFFF, max(0, integ + (prop if early else -prop))) + residue
            fine, residue = min(255, level >> 8), level & 0xFF     # first-order delta-sigma on the level
            if dz_out:
                quiet, track = 0, False
            else:
                quiet = min(255, quiet + 1)
                track = quiet >= gear_cycles
        if step:
            coarse = coarse + 1 if dz_sign else coarse - 1
        waiting.append((p, *dtc_code(acc, gain_taps, fine_per_tap, weights)))
        rows.append((coarse, fine, *waiting.pop(0), int(step)))
    return rows


def expected_smoke():
    """The deck's stimulus through the logic's arithmetic, one row a cycle (row 0: presets in reset)."""
    words = [int(line, 16) for line in (ROOT / "tests/rtl/cosim_smoke.hex").read_text().split()]
    return preset_rules(words, [stimulus(cycle) for cycle in range(20)])


def stimulus(cycle):
    """The smoke deck's detector outputs (early, dz_out, dz_sign) read at logic cycle `cycle`."""
    return cycle < 11, 8 <= cycle < 14, 8 <= cycle < 11


@pytest.fixture(scope="module")
def smoke_samples(cosim_library):
    result = run_smoke(COSIM_DIR / "smoke", preset=True)
    out = result.stdout + result.stderr
    assert result.returncode == 0, out
    samples = re.findall(r"^sample (-?\d+) coarse (\S+) fine (\S+) p (\S+) dc (\S+) df (\S+) flags (\S+)$", out, re.M)
    assert len(samples) == 21, out
    rows = []
    for sample in samples:
        values = [float(v) for v in sample[1:]]
        assert all(abs(v - round(v)) < 0.05 for v in values), sample   # every bit settled at a rail
        rows.append(tuple(int(round(v)) for v in values))
    return rows


def test_cosim_smoke(smoke_samples):
    assert smoke_samples == expected_smoke()
    p_sequence = [row[2] for row in smoke_samples[3:11]]
    assert p_sequence == [16, 17, 16, 16, 16, 17, 16, 16]             # 16.25 from a residue of 0.5, two edges late
    coarse = [row[0] for row in smoke_samples]
    assert coarse[9] == coarse[0] + 1 and coarse[14] == coarse[0]      # early dz_sign raises, late lowers (held off 4)
    fine = [row[1] for row in smoke_samples]
    assert fine[1] == fine[2] == fine[0] and fine[3] > fine[0]          # two cycles held, then early raises fine
    assert fine[16] < fine[15] <= fine[14]     # late lowers it (the delta-sigma's residue from tracking may hold a cycle)


def test_model_matches_cosim(smoke_samples):
    """model/loop.py's logic, fed the deck's stimulus, gives the codes d_cosim gave (bit-true pipeline)."""
    sys.path.insert(0, str(ROOT))
    loop = importlib.import_module("model.loop")
    words = [int(line, 16) for line in (ROOT / "tests/rtl/cosim_smoke.hex").read_text().split()]
    names = ["fcw", "preset_coarse", "preset_fine", "preset_acc", "gain_taps", "fine_per_tap", "alpha_acq",
             "beta_acq", "alpha_trk", "beta_trk", "beta_trk_frac", "gear_cycles", "lam", "fa_enable", "kick_cycle",
             "kick_value"]
    settings = loop.Settings(**dict(zip(names, words)), stage_weights=tuple(words[len(names):]), **loop.COSIM_TIES)
    settings.kick_cycle = -1 if settings.kick_cycle == 0xFFFF else settings.kick_cycle
    logic = loop.Logic(settings)
    rows = [(logic.coarse, logic.fine, logic.p, logic.dc, logic.df, logic.fa_active)]
    for cycle in range(20):
        logic.step(*stimulus(cycle))
        rows.append((logic.coarse, logic.fine, logic.p, logic.dc, logic.df, logic.fa_active))
    assert rows == smoke_samples


def test_cosim_missing_preset(cosim_library):
    result = run_smoke(COSIM_DIR / "nopreset", preset=False)
    assert result.returncode != 0
    assert "ERROR: sulvo_cosim: preset.hex" in result.stdout + result.stderr


def test_cosim_wrapper_long_preset_run(tmp_path):
    """The d_cosim wrapper under Verilator over 4000 cycles of fixed-seed random detector outputs, with a written
    phase step at cycle 16 as the loop bench writes it: its vectors carry the preset start's codes cycle by cycle."""
    build = run(["verilator", "--binary", "--build-jobs", "2", "--timing", "--timescale", "1ns/1ps", "-Wno-lint",
                 "-Wno-style", "--top-module", "tb_cosim_long", "--Mdir", str(tmp_path / "obj"), "-o", "tb_cosim_long",
                 *RTL, str(ROOT / "cosim/sulvo_cosim.sv"), str(ROOT / "tests/rtl/tb_cosim_long.sv")],
                tmp_path, timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr
    rng = random.Random(812)
    # stage weights off 2^k * 24 LSBs by up to a third of a tap, as mismatch leaves them
    # tracking step 3 + 12/16 LSB: the fraction word reaches bb_filter
    words = [(16 << 20) | 0x40000, 130, 140, 0, 42010, 768, 208, 13, 52, 3, 12, 64, 0x34000, 1, 16, 0x1A000,
             510, 700, 1410, 3200, 6020]
    detector = []
    for cycle in range(4000):
        burst = (cycle // 200) % 5 == 0
        detector.append((rng.random() < 0.5, rng.random() < (0.4 if burst else 0.01), rng.random() < 0.5))
    (tmp_path / "preset.hex").write_text("".join(f"{w:x}\n" for w in words))
    (tmp_path / "cycles.hex").write_text(f"{len(detector) + 4:x}\n")
    rows = [(0, 0, 0, 0)] * 4 + [(sign, dz, early, 1) for early, dz, sign in detector]   # four edges in reset
    (tmp_path / "stimulus.hex").write_text("".join(f"{s << 3 | d << 2 | e << 1 | r:x}\n" for s, d, e, r in rows))
    result = run([str(tmp_path / "obj" / "tb_cosim_long")], tmp_path)
    assert result.returncode == 0 and f"done {len(rows)}" in result.stdout, result.stdout[-2000:] + result.stderr
    got = []
    for line in result.stdout.splitlines():
        if line.startswith("out "):
            _, _, coarse, dout = line.split()
            dout = int(dout)
            got.append((int(coarse), dout & 0xFF, dout >> 8 & 0x1F, dout >> 13 & 0x1F, dout >> 18 & 0x7F, dout >> 27 & 1))
            assert dout >> 28 == 0, "restart raised in a preset start"
    want = preset_rules(words, detector)
    assert len(got) == len(rows)
    assert got[3] == want[0]                                          # fourth edge in reset: the presets
    for k, (g, w) in enumerate(zip(got[4:], want[1:])):
        assert g == w, f"cycle {k}: wrapper {g}, rules {w}"
    assert sum(row[5] for row in want) >= 20 and len({row[0] for row in want}) >= 5
