"""Known-gain tests of the loop bench's register design, on its own and closed around the sampled model."""

import re

import numpy as np
import pytest

from model import loop as model
from model import presets
from sulvo import lockfig, spice
from sulvo.benches import loop
from sulvo.characterise import standin

T_DCO = 1 / presets.F_TARGET
TAP, LSB = 41.3e-12, 0.73e-12        # DTC tap delay and fine LSB: no power-of-2 ratio to the DCO period
KT = 0.26e-12                        # DCO period per fine LSB
TAU = 390e-12


def settings(**change):
    gains = dict(coarse=264, fine=100, kt=KT, tap=TAP, lsb=LSB, tau=TAU) | change
    return presets.design(**gains)


def dtc_seconds(s, acc):
    dc, df = model.dtc_map(acc, s)
    return dc * TAP + df * LSB


def test_dtc_gain_cancels_the_accumulator():
    s = settings()
    for acc in (0, model.FRAC // 4, model.FRAC // 2, 3 * model.FRAC // 4, 1000003, model.FRAC - 1):
        assert dtc_seconds(s, acc) == pytest.approx(acc / model.FRAC * T_DCO, abs=1.5 * LSB)


@pytest.mark.parametrize("tap,lsb", [(TAP, LSB), (2 * TAP, LSB), (TAP, 2 * LSB)])
def test_dtc_registers_scale_with_the_gains(tap, lsb):
    s = settings(tap=tap, lsb=lsb)
    assert s.gain_taps / 2**11 == pytest.approx(T_DCO / tap, rel=1e-3)     # taps per DCO period
    assert s.fine_per_tap / 2**5 == pytest.approx(tap / lsb, rel=2e-2)     # fine LSBs per tap


def test_stage_weights_from_measured_taps():
    lsb = 0.7e-12
    codes = {(0, 0): 1e-9, (1, 0): 1e-9 + 42e-12, (2, 0): 1e-9 + 77e-12, (4, 0): 1e-9 + 170e-12,
             (8, 0): 1e-9 + 330e-12, (16, 0): 1e-9 + 661e-12}
    want = tuple(round(d / lsb * 16) for d in (42e-12, 77e-12, 170e-12, 330e-12, 661e-12))
    assert presets.stage_weights(codes, lsb) == want == (960, 1760, 3886, 7543, 15109)
    s = settings(weights=want)
    assert s.stage_weights == want
    nominal = settings().stage_weights          # 2^k taps of TAP / LSB fine LSBs, u12.4
    assert [w / 16 for w in nominal] == pytest.approx([2 ** k * TAP / LSB for k in range(5)], rel=2e-3)
    for bad in ({c: d for c, d in codes.items() if c != (4, 0)}, {**codes, (1, 0): 0.9e-9}):
        with pytest.raises(ValueError):
            presets.stage_weights(bad, lsb)
    with pytest.raises(ValueError):
        presets.stage_weights(codes, 0.0)


def test_preset_file_carries_the_weights(tmp_path):
    s = settings(weights=(1, 2, 3, 4, 0xFFFF))
    loop.write_preset(tmp_path, s)
    words = (tmp_path / "preset.hex").read_text().split()
    assert len(words) == len(loop.PRESET_ORDER) == 21
    assert [int(w, 16) for w in words[-5:]] == [1, 2, 3, 4, 0xFFFF]
    assert int(words[4], 16) == s.gain_taps and int(words[5], 16) == s.fine_per_tap


@pytest.mark.parametrize("kt", [0.26e-12, 0.61e-12])
def test_bang_bang_step_in_time(kt):
    s = settings(kt=kt)
    step = s.beta_acq * presets.N_TARGET * kt                 # proportional step at the feedback edge
    assert step == pytest.approx(presets.BB_STEP, rel=0.15)
    assert s.alpha_acq == pytest.approx(s.beta_acq * 256 / presets.BB_RATIO, abs=1)
    assert s.beta_trk == max(1, round(presets.TRK_STEP / (presets.N_TARGET * kt)))   # at least one fine LSB
    assert s.alpha_trk == s.beta_trk * 256 // presets.BB_RATIO                      # the same ratio as in acquisition


@pytest.mark.parametrize("kt,beta_trk", [(69e-15, 1), (88e-15, 1), (61e-15, 1), (30e-15, 2)])
def test_tracking_step_near_one_ps(kt, beta_trk):
    s = settings(kt=kt)          # K_T at tt, ss_cold and ff_hot: 1.1, 1.4, 1.0 ps a fine LSB; then a bank twice as fine
    assert (s.beta_trk, s.alpha_trk) == (beta_trk, 16 * beta_trk)


def test_presets_jumps_and_modulus():
    s = settings(coarse=301, fine=97, tau=2 * TAU)
    assert (s.preset_coarse, s.preset_fine, s.preset_acc) == (301, 97, 0)
    assert s.fcw / model.FRAC == pytest.approx(presets.N_TARGET, abs=1e-9)
    assert s.lam / model.FRAC * T_DCO == pytest.approx(2 * TAU, rel=1e-5)       # aid jump of tau_dz
    assert s.kick_value / model.FRAC * T_DCO == pytest.approx(TAU, rel=1e-5)    # second step of tau_dz / 2
    assert s.kick_cycle == presets.KICK_CYCLE and s.fa_enable == 1


def closed_loop(s, cycles=160):
    """DCO 0.7751 ns + 1.6 ps a coarse code + KT a fine code: 812.5 MHz at coarse 264, fine 128."""
    blocks = model.Blocks(period=lambda c, f: 0.7751e-9 + 1.6e-12 * c + KT * f,
                          dtc_delay=lambda dc, df: dc * TAP + df * LSB, tau_dz=TAU)
    return model.simulate(blocks, s, cycles, start_phase=1.5 * TAU)


def test_designed_loop_locks_with_a_small_residual():
    run = closed_loop(settings())
    out, _ = lockfig.figures(run.t_ref, run.t_fb, TAU, 0.0, run.fa_active, run.locked[-1])
    assert out["locked"] == 1
    assert out["residual_ps_rms"] < 25


def test_gain_taps_twice_too_large_reads_unlocked():
    s = settings()
    s.gain_taps *= 2           # the desired delay runs past the line: df clamps (its error pattern, bounded by the
    run = closed_loop(s)       # saturated line, fits the window), cal_error rises and lock is lost for good
    out, _ = lockfig.figures(run.t_ref, run.t_fb, TAU, 0.0, run.fa_active, run.locked[-1])
    assert out["locked"] == 0 and run.cal_error[-1] == 1 and run.lol[-1] == 1
    assert closed_loop(settings()).cal_error.max() == 0


RUSAGE = """Transient analysis time = 96.4403
Transient load time = 76.0999
Transient iterations = 14416
Transient iterations for the last time point = 0
Accepted timepoints = 3051
Rejected timepoints = 612
"""


def test_run_cost_from_ngspice_account():
    cost = loop.run_cost(RUSAGE, 60e-9)
    assert cost["ms_per_point"] == pytest.approx(96.4403 / 3051 * 1e3)
    assert cost["points_per_ns"] == pytest.approx(3051 / 60)
    assert cost["rejected_pct"] == pytest.approx(100 * 612 / 3663)
    assert cost["iterations_per_point"] == pytest.approx(14416 / 3051)
    assert cost["load_pct"] == pytest.approx(100 * 76.0999 / 96.4403)


@pytest.mark.parametrize("drop", ["Accepted timepoints", "Transient analysis time"])
def test_run_cost_missing_line_fails(drop):
    text = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith(drop))
    with pytest.raises(spice.SimError):
        loop.run_cost(text, 60e-9)



def from_lock(s, cycles=loop.TRANSISTOR_CYCLES):
    """The model run as the bench's run 2 reads it: started in lock (fine 128 gives 812.5 MHz at coarse 264),
    edge 1 at index 0, the held edges left out; fine code and aid flag set from each edge's comparison."""
    blocks = model.Blocks(period=lambda c, f: 0.7751e-9 + 1.6e-12 * c + KT * f,
                          dtc_delay=lambda dc, df: dc * TAP + df * LSB, tau_dz=TAU)
    # edge 0 and the held edges after it each carry a preset quarter (N = 16 against 16.25)
    run = model.simulate(blocks, s, cycles + 2, start_phase=0.25 * (1 + model.MAP_EDGES) * T_DCO)
    held = model.MAP_EDGES
    return run.error[1 + held:-1], run.fine[2 + held:], run.fa_active[1 + held:-1]


def kicked(kick=0.5 * TAU, **change):
    s = settings(fine=128)
    s.kick_cycle, s.kick_value = loop.TRANSISTOR_KICK_CYCLE, int(round(kick / T_DCO * model.FRAC))
    for key, value in change.items():
        setattr(s, key, value)
    return s


KICK_INDEX = loop.TRANSISTOR_KICK_CYCLE + 1   # after the held edges, as the bench reads it


def test_step_reaches_the_edge_the_bench_reads():
    error, _, _ = from_lock(kicked())
    jumps = np.diff(error)
    assert np.argmax(jumps) + 1 == KICK_INDEX
    assert jumps[KICK_INDEX - 1] == pytest.approx(0.5 * TAU, abs=40e-12)


def test_correction_from_lock_reads_right():
    s = kicked()
    error, fine, fa = from_lock(s)
    out = lockfig.correction_figures(error, fine, fa, KICK_INDEX, 0.5 * TAU, TAU, 0.0, KT)
    assert out["correct"] == 1 and out["in_lock_before"] == 1
    assert out["step_ps"] == pytest.approx(195, abs=40)
    # fine held one proportional step down, plus the integral's drift over the slew
    assert -2 * s.beta_acq < out["fine_move_lsb"] < -s.beta_acq
    assert abs(out["remaining_pct"]) < 50 and out["cycles"] == 16


def test_negative_step_corrects_the_other_way():
    error, fine, fa = from_lock(kicked(-0.5 * TAU))
    out = lockfig.correction_figures(error, fine, fa, KICK_INDEX, -0.5 * TAU, TAU, 0.0, KT)
    assert out["correct"] == 1 and out["fine_move_lsb"] > 0


def test_wrong_sign_caught():
    error, fine, fa = from_lock(kicked())
    mirrored = 2 * np.mean(fine[:KICK_INDEX]) - fine         # the fine code moving with the error
    out = lockfig.correction_figures(error, mirrored, fa, KICK_INDEX, 0.5 * TAU, TAU, 0.0, KT)
    assert out["sign_right"] == 0 and out["correct"] == 0
    out = lockfig.correction_figures(error, fine, fa, KICK_INDEX, 0.5 * TAU, TAU, 0.0, -KT)  # period falls with fine
    assert out["sign_right"] == 0 and out["correct"] == 0


@pytest.mark.parametrize("written", [0.25 * TAU, TAU, -0.5 * TAU])
def test_step_of_another_size_or_sign_caught(written):
    error, fine, fa = from_lock(kicked())
    out = lockfig.correction_figures(error, fine, fa, KICK_INDEX, written, TAU, 0.0, KT)
    assert out["step_right"] == 0 and out["correct"] == 0


def test_no_recovery_or_aid_or_outside_caught():
    error, fine, fa = from_lock(kicked())
    held = error.copy()
    held[KICK_INDEX:] = error[KICK_INDEX]
    out = lockfig.correction_figures(held, fine, fa, KICK_INDEX, 0.5 * TAU, TAU, 0.0, KT)
    assert out["returned"] == 0 and out["correct"] == 0
    acted = fa.copy()
    acted[1] = 1
    out = lockfig.correction_figures(error, fine, acted, KICK_INDEX, 0.5 * TAU, TAU, 0.0, KT)
    assert out["in_lock_before"] == 0 and out["correct"] == 0
    out = lockfig.correction_figures(error, fine, fa, KICK_INDEX, 0.5 * TAU, TAU, 1.1 * TAU, KT)  # window moved
    assert out["inside_before"] == 0 and out["correct"] == 0


def test_correction_bad_input_raises():
    error, fine, fa = from_lock(kicked())
    for args in ((error, fine[:-1], fa, KICK_INDEX), (error, fine, fa[:-1], KICK_INDEX), (error, fine, fa, 1),
                 (error, fine, fa, len(error) - 5), ([], [], [], KICK_INDEX)):
        with pytest.raises(ValueError):
            lockfig.correction_figures(*args, 0.5 * TAU, TAU, 0.0, KT)
    bad = error.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        lockfig.correction_figures(bad, fine, fa, KICK_INDEX, 0.5 * TAU, TAU, 0.0, KT)
    with pytest.raises(ValueError):
        lockfig.correction_figures(error, fine, fa, KICK_INDEX, 0.0, TAU, 0.0, KT)


def test_standin_fit_residual():
    codes = [(100, 0), (99, 128), (100, 128), (101, 128), (100, 255)]
    period = np.array([0.8e-9 + 2e-12 * c + 0.3e-12 * f for c, f in codes])
    period[2] += 1e-12                                       # one point 1 ps long of the line
    coef = standin.fit_period(codes, 1 / period)
    residual = standin.fit_residual(codes, 1 / period, coef)
    assert np.argmin(residual) == 2 and residual[2] < -0.5e-12  # the fit runs short of the long point
    assert np.sum(residual) == pytest.approx(0, abs=1e-18)
    with pytest.raises(ValueError):
        standin.fit_residual(codes[:-1], 1 / period, coef)


def test_table_reaches_one_dco_period_over_the_tap():
    assert loop.reach(106.5e-12) == 12 + loop.REACH_MARGIN      # 1.2308 ns over 106.5 ps: 11.6 taps
    assert loop.reach(2 * 106.5e-12) == 6 + loop.REACH_MARGIN
    assert loop.reach(30e-12) == 31                              # never past the line
    with pytest.raises(ValueError):
        loop.reach(-106.5e-12)
    measured = {(0, 0): 0.0, (8, 0): 1.0, (1, 0): 1.0, (0, 64): 1.0}
    codes = loop.table_codes(213e-12, measured)
    assert [c for c in codes if c[1] == 0] == [(dc, 0) for dc in range(10) if dc not in (0, 1, 8)]
    assert [c for c in codes if c[0] == 0] == [(0, 1), (0, 2), (0, 4), (0, 8), (0, 16), (0, 32), (0, 96)]


# The transistor runs' top and the decks written for reading
BLOCKS = ["xrefbuf", "xdco", "xmmd", "xretime", "xdtc", "xbbpd", "xdzd"]


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith(("x", "cw_"))]


def test_loop_top_keeps_the_loop_and_loads_ckv_in_place_of_the_output_path():
    whole = (spice.ROOT / "circuits/sulvo_analog.spice").read_text()
    top = loop.loop_top()
    assert ".subckt sulvo_loop " in top and top.rstrip().endswith(".ends")
    kept = instances(top)
    assert all(b in kept for b in BLOCKS) and not {"xdcc", "xpostdiv", "xoutbuf", "cw_ckdcc", "cw_ckpd"} & set(kept)
    assert set(instances(whole)) - set(kept) == {"xdcc", "xpostdiv", "xoutbuf", "cw_ckdcc", "cw_ckpd"}
    assert loop.OUTPUT_LOAD in top and "clk_out" not in top and " s0 " not in top
    # every kept line as the product top has it
    assert all(line in whole.splitlines() for line in top.splitlines() if line.startswith(("x", "cw_"))
               and line != loop.OUTPUT_LOAD)


def test_loop_top_of_a_top_without_its_output_path_fails(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    whole = (spice.ROOT / "circuits/sulvo_analog.spice").read_text()
    for gone in ("xpostdiv ", " s0 s1 restart"):
        (circuits / "sulvo_analog.spice").write_text(whole.replace(gone, " "))
        monkeypatch.setattr(spice, "ROOT", tmp_path)
        with pytest.raises(spice.SimError):
            loop.loop_top()


def test_deck_ports_follow_the_top(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")   # the stand-in's step cap is the corner's
    loaded = loop.deck(100e-9, 300e-9, 95e-9)
    assert "sulvo_loop\n" in loaded and "cload" not in loaded and "vs0" not in loaded
    assert loaded.count(".subckt sulvo_loop") == 1
    whole = loop.deck(100e-9, 300e-9, 95e-9, top="sulvo_analog")
    assert "clk_out vdd 0 sulvo_analog\ncload clk_out 0 200f" in whole and ".subckt sulvo_loop" not in whole
    standin_deck = loop.deck(100e-9, 300e-9, 95e-9, top=loop.STANDIN_TOP)
    assert '.include "standin.spice"' in standin_deck and "clk_out vdd 0 sulvo_analog_standin" in standin_deck


@pytest.mark.parametrize("corner, standin_steps", [("tt", 25), ("ss_cold", 50), ("ff_hot", 50)])
def test_step_cap_is_t50_but_for_the_stand_in_at_tt(corner, standin_steps, monkeypatch, tmp_path):
    for key, value in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"), ("SIGNOFF_VDD", "1.8"),
                       ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(key, str(value))

    def cap(top):
        tran = re.findall(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", loop.deck(100e-9, 300e-9, 95e-9, top=top))
        assert len(tran) == 1 and float(tran[0][1]) == pytest.approx(300e-9, rel=1e-3)
        assert float(tran[0][0]) == pytest.approx(1 / loop.F_TARGET / 50, rel=1e-3)   # the first step as before
        return 1 / loop.F_TARGET / float(tran[0][2])

    assert cap(loop.STANDIN_TOP) == pytest.approx(standin_steps, rel=1e-3)
    assert cap(loop.TRANSISTOR_TOP) == pytest.approx(50, rel=1e-3) and cap(loop.WHOLE_TOP) == pytest.approx(50, rel=1e-3)


@pytest.mark.parametrize("corner, runs", [
    ("tt", ["prerun", "settle", "tracking_standin_prerun", "tracking_standin_settle",
            "tracking_transistor_trim_prerun", "tracking_run"]),
    ("ss_cold", ["standin_prerun", "standin_settle", "transistor_prerun", "transistor_trim_prerun", "transistor_run"])])
def test_decks_each_loop_run_in_its_folder_with_its_registers(corner, runs, tmp_path, monkeypatch):
    from sulvo import decks
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_SEED", "SIGNOFF_DIR",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(key, "unset")
    decks.main("loop", corner, tmp_path)
    top = sorted(p.stem for p in tmp_path.glob("*.sp"))
    assert top == sorted(["dco_scan", "dco_near", "dtc", "detector_coarse", "detector_fine", "dtc_table"])
    for name in runs:
        text = (tmp_path / name / f"{name}.sp").read_text()
        hexes = (tmp_path / name / "preset.hex").read_text().split()
        assert len(hexes) == len(loop.PRESET_ORDER) and text.endswith("\n.end\n")
        assert (f"wrdata {name}.txt" in text) and ("sulvo_analog_standin" in text) == ("standin" in name)
        if "standin" in name:
            assert (tmp_path / name / "standin.spice").exists()
    nominal = loop.NOMINAL[corner]
    assert int((tmp_path / runs[-1] / "preset.hex").read_text().split()[2], 16) == nominal["trimmed"]
    assert int((tmp_path / runs[-2] / "preset.hex").read_text().split()[1], 16) == nominal["codes"][0]
