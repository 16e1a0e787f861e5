"""model/loop.py's Logic against the RTL (sulvo_logic under Verilator), cycle by cycle on every output, over long
fixed-seed random stimulus: detector bursts that lock and lose lock, written phase steps, resets, rails."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
SETS = 12
CYCLES = 5000
SEED = 20261219
FIELDS = ("coarse", "fine", "p", "dc", "df", "locked", "lol", "fa_active", "error", "restart", "cal_error", "state",
          "gain_now", "ratio_now") + tuple(f"weight{k}" for k in range(5))
SETTING_NAMES = ["fcw", "preset_coarse", "preset_fine", "preset_acc", "gain_taps", "fine_per_tap", "alpha_acq",
                 "beta_acq", "alpha_trk", "beta_trk", "gear_cycles", "lam", "fa_enable", "preset_start", "lms_enable",
                 "relock_enable", "search_wait", "mu"]


def random_settings(rng, index):
    """Sets 0-3: preset start, no LMS (the transistor run's mode), presets at the coarse rails; 4-5: preset start
    with LMS and reacquisition; 6-11: cold start (band search, integer-N acquisition, fraction, LMS). The fine
    bank's carry is on from set 2, but for set 8."""
    coarse = [0, 511, 2, 509][index] if index < 4 else int(rng.integers(0, 512))
    cold = index >= 6
    ratio = int(rng.integers(1, 1 << 12))
    # stage weights 2^k taps off by up to a third of a tap; set 5 near the clamps, where the LMS reaches them,
    # with a gain of 1-2 taps so that no fine code clamps first
    weights = [(ratio << k) / 2 + rng.uniform(-1, 1) * ratio / 6 for k in range(5)]
    gain = int(rng.integers(1, 1 << 16))
    if index == 5:
        weights = [float(rng.integers(1, 40)), *weights[1:4], float(rng.integers(0xFFC0, 0x10000))]
        gain = int(rng.integers(1 << 11, 1 << 12))
    return loop.Settings(
        fcw=int(rng.integers(6 << 20, 32 << 20)), preset_coarse=coarse, preset_fine=int(rng.integers(0, 256)),
        preset_acc=int(rng.integers(0, 1 << 20)), gain_taps=gain,
        fine_per_tap=ratio, stage_weights=tuple(int(np.clip(round(w), 1, 0xFFFF)) for w in weights),
        alpha_acq=int(rng.integers(1, 4096)),
        beta_acq=int(rng.integers(0, 32)), alpha_trk=int(rng.integers(1, 512)), beta_trk=int(rng.integers(0, 8)),
        beta_trk_frac=int(rng.integers(0, 16)),
        gear_cycles=int(rng.integers(0, 256)), lam=int(rng.integers(0, 1 << 20)),
        fa_enable=int(index not in (3, 11)), kick_cycle=-1, preset_start=int(not cold), lms_enable=int(index >= 4),
        relock_enable=int(index >= 4 and index != 9), search_wait=int(rng.choice([2, 5, 32, 40])),
        mu_g=int(rng.integers(1, 12)) if index != 10 else 0, mu_w=int(rng.integers(0, 8)) if index != 5 else 3,
        lms_hp=index % 4,
        carry_enable=int(index >= 2 and index != 8))


def random_stimulus(rng, cycles, fcw, hops):
    """Rows (early, dz_out, dz_sign, rst_n, strobe, clear_error, phase_add, fcw): quiet spells long enough to lock,
    bursts outside the window (some sparse, near 8 in 32), the sign sticky so coarse reaches its rails, written
    phase steps, resets of two to four cycles, and (hops) new frequency words, integer ones among them."""
    rows, burst, density, sign, reset_left, early_bias = [], False, 0.5, 1, 4, 0.5
    for _ in range(cycles):
        if burst and rng.random() < 0.03:
            burst = False
        elif not burst and rng.random() < 0.006:
            burst, density = True, float(rng.choice([0.15, 0.25, 0.3, 0.6, 1.0]))
        if rng.random() < 0.05:
            sign ^= 1
        if rng.random() < 0.01:
            early_bias = float(rng.choice([0.1, 0.5, 0.9]))   # lets an LMS gain run to its clamp
        if reset_left == 0 and rng.random() < 0.0007:
            reset_left = int(rng.integers(2, 5))
        if hops and rng.random() < 0.002:
            fcw = int(rng.integers(6 << 20, 32 << 20)) & (~0xFFFFF if rng.random() < 0.2 else ~0)
        rst_n = int(reset_left == 0)
        reset_left = max(0, reset_left - 1)
        dz_out = int(rng.random() < (density if burst else 0.003))
        strobe = int(rng.random() < 0.02)
        phase_add = int(rng.integers(-(1 << 20), 1 << 20)) if strobe else 0
        rows.append((int(rng.random() < early_bias), dz_out, sign, rst_n, strobe, int(rng.random() < 0.01),
                     phase_add, fcw))
    return rows


def model_outputs(settings, rows):
    logic, out = None, []
    for early, dz_out, dz_sign, rst_n, strobe, clear_error, phase_add, fcw in rows:
        settings.fcw = fcw
        if not rst_n:
            logic = logic.reset_edge() if logic else loop.Logic(settings)
        else:
            logic.step(bool(early), bool(dz_out), bool(dz_sign), phase_add=phase_add if strobe else 0,
                       clear_error=bool(clear_error))
        out.append(tuple(int(getattr(logic, f)) for f in FIELDS[:-5]) + tuple(logic.weights_now))
    return out


@pytest.fixture(scope="module")
def player(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare")
    build = subprocess.run(["verilator", "--binary", "--build-jobs", "2", "--timing", "--timescale", "1ns/1ps",
                            "-Wno-lint", "-Wno-style",
                            "--top-module", "tb_compare", "--Mdir", str(folder / "obj"), "-o", "tb_compare",
                            *RTL, str(ROOT / "tests/rtl/tb_compare.sv")],
                           cwd=folder, capture_output=True, text=True, timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr
    return folder / "obj" / "tb_compare"


def rtl_outputs(player, folder, settings, rows):
    folder.mkdir()
    values = ([getattr(settings, n) for n in SETTING_NAMES[:-1]] + [settings.mu_g | settings.mu_w << 4 | settings.lms_hp << 8]
              + list(settings.stage_weights) + [len(rows)])
    values[SETTING_NAMES.index("relock_enable")] |= settings.carry_enable << 1
    values[SETTING_NAMES.index("beta_trk")] |= settings.beta_trk_frac << 8
    (folder / "settings.hex").write_text("".join(f"{v:x}\n" for v in values))
    words = [fcw << 27 | (phase_add & 0x1FFFFF) << 6 | clear_error << 5 | strobe << 4 | rst_n << 3 | sign << 2
             | dz << 1 | early for early, dz, sign, rst_n, strobe, clear_error, phase_add, fcw in rows]
    (folder / "stimulus.hex").write_text("".join(f"{w:013x}\n" for w in words))
    result = subprocess.run([str(player)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"done {len(rows)}" in result.stdout, result.stdout[-2000:]
    out = [tuple(int(v) for v in line.split()[2:]) for line in result.stdout.splitlines() if line.startswith("out ")]
    assert len(out) == len(rows)
    return out


@pytest.mark.parametrize("index", range(SETS))
def test_model_matches_rtl(player, tmp_path, index):
    rng = np.random.default_rng(SEED + index)
    settings = random_settings(rng, index)
    rows = random_stimulus(rng, CYCLES, settings.fcw, hops=index >= 4)
    first_fcw = settings.fcw
    model = model_outputs(settings, rows)
    settings.fcw = first_fcw
    rtl = rtl_outputs(player, tmp_path / "run", settings, rows)
    for k in range(4, len(rows)):   # rows 0-3: four edges in reset fill the DTC map's stages from unknown registers
        assert model[k] == rtl[k], (f"cycle {k}: " + ", ".join(f"{f} model {a} rtl {b}" for f, a, b
                                                               in zip(FIELDS, model[k], rtl[k]) if a != b)
                                    + f"; settings {settings}")
    # the stimulus reached what it is for
    columns = dict(zip(FIELDS, zip(*rtl)))
    assert any(columns["lol"]) and any(columns["error"])
    if settings.fa_enable:
        assert sum(columns["fa_active"]) >= 10
    if index < 2:   # presets at 0 and 511: the aid asked toward the rail and held
        toward = [k for k in range(1, len(rows)) if rows[k][3] and rows[k][1] and rtl[k - 1][0] == settings.preset_coarse
                  and rows[k][2] == (settings.preset_coarse == 511)]
        assert toward and not any(rtl[k][7] for k in toward)
    if index >= 6:  # cold start: the search ran and the sequence reached tracking
        assert sum(columns["restart"]) >= 9 and loop.TRACK in columns["state"]
    if index >= 4 and settings.mu_g:
        assert len(set(columns["gain_now"])) > 10
    if index >= 4 and index != 5 and settings.mu_w:   # a clamped fine code raises cal_error, which may stop it
        assert max(len(set(columns[f"weight{k}"])) for k in range(5)) > 10
    if index == 5:   # a weight reached its clamp
        assert any(columns["cal_error"]) and (1 in columns["weight0"] or 0xFFFF in columns["weight4"])


def test_model_matches_rtl_at_the_hop_watchdog(player, tmp_path):
    """A fractional word change followed by dz_out every third cycle: the aid's hold ends at the hop's watchdog, the
    aid acts and the loop reacquires, the model and the RTL alike on every output."""
    rng = np.random.default_rng(SEED + 100)
    settings = random_settings(rng, 4)            # preset start with the LMS and reacquisition
    settings.fcw = (16 << 20) | 0x40000
    new_word = (16 << 20) | 0xC0000
    rows = []
    for k in range(4 + 300 + 3000 + 400):
        fcw = settings.fcw if k < 200 else new_word
        dz_out = int(300 <= k < 3300 and k % 3 == 0)
        rows.append((int(rng.random() < 0.5), dz_out, int((k // 256) % 2), int(k >= 4), 0, 0, 0, fcw))
    first_fcw = settings.fcw
    model = model_outputs(settings, rows)
    settings.fcw = first_fcw
    rtl = rtl_outputs(player, tmp_path / "run", settings, rows)
    for k in range(4, len(rows)):
        assert model[k] == rtl[k], (f"cycle {k}: " + ", ".join(f"{f} model {a} rtl {b}" for f, a, b
                                                               in zip(FIELDS, model[k], rtl[k]) if a != b))
    columns = dict(zip(FIELDS, zip(*rtl)))
    state, aid = columns["state"], columns["fa_active"]
    assert state[299] == loop.TRACK and not any(aid[300:1000])          # held while the hop's hold lasts
    assert sum(aid[2300:3300]) > 50                                      # the watchdog gave the aid back
    assert any(a == loop.TRACK and b != loop.TRACK for a, b in zip(state[300:], state[301:]))   # reacquired
