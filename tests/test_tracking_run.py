# Tests of the tracking run's measurements: its figures over the judged cycles, the gear read off the fine codes,
# the model's residual beside the transistor's, the run's registers and its own run folder.
import threading
from concurrent.futures import Future

import numpy as np
import pytest

from model import loop, presets
from sulvo import agreement, lockfig, spice
from sulvo.benches import loop as loop_bench

TAU, CENTRE = 380e-12, 2e-12


def limit_cycle(cycles=34, mean=-12e-12, size=3e-12, held=2):
    """A square limit cycle of +-size about mean after held garbage edges (which must not count)."""
    error = mean + size * (-1.0) ** np.arange(cycles)
    error[:held] = 900e-12        # the held edges, far outside the window
    return error


def test_tracking_figures_known_limit_cycle():
    error = limit_cycle()
    out = lockfig.tracking_figures(error, np.zeros(34), 2, TAU, CENTRE)
    assert out["cycles"] == 32 and out["inside_cycles"] == 32 and out["outside_cycles"] == 0
    assert out["residual_rms"] == pytest.approx(3e-12, rel=1e-9)      # twice the size reads twice
    assert out["residual_mean"] == pytest.approx(-12e-12, rel=1e-9)   # sign kept
    assert out["fa_actions"] == 0
    doubled = lockfig.tracking_figures(limit_cycle(size=6e-12, mean=12e-12), np.zeros(34), 2, TAU, CENTRE)
    assert doubled["residual_rms"] == pytest.approx(6e-12) and doubled["residual_mean"] == pytest.approx(12e-12)


def test_tracking_figures_count_the_window_about_its_centre_and_the_aid():
    error = limit_cycle()
    error[10] = CENTRE - TAU - 1e-12             # just outside below
    error[20] = CENTRE + TAU - 1e-12             # just inside above, twice (the centre is not zero)
    error[25] = CENTRE + TAU - 0.5e-12
    fa = np.zeros(34)
    fa[[10, 11]] = 1
    out = lockfig.tracking_figures(error, fa, 2, TAU, CENTRE)
    assert (out["inside_cycles"], out["outside_cycles"], out["fa_actions"]) == (31, 1, 2)
    shifted = lockfig.tracking_figures(error, fa, 2, TAU, -CENTRE)  # the centre moved: the two above outside
    assert shifted["outside_cycles"] == 2


@pytest.mark.parametrize("error, fa, held, tau", [
    (limit_cycle(), np.zeros(33), 2, TAU),                     # unequal
    (np.r_[limit_cycle()[:-1], np.nan], np.zeros(34), 2, TAU),  # non-finite
    (limit_cycle()[:3], np.zeros(3), 2, TAU),                  # one judged cycle
    (limit_cycle(), np.zeros(34), 2, 0.0),                     # no window
    (np.array([]), np.array([]), 0, TAU),                      # nothing
])
def test_tracking_figures_garbled_input_raises(error, fa, held, tau):
    with pytest.raises(ValueError):
        lockfig.tracking_figures(error, fa, held, tau, CENTRE)


def filter_run(settings, cycles=34, seed=3):
    """The model's filter under random decisions: the fine code after each update from the first running one."""
    logic = loop.Logic(settings)
    rng = np.random.default_rng(seed)
    codes = []
    for k in range(cycles):
        logic.step(bool(rng.random() < 0.5), False, False)
        if k >= loop.MAP_EDGES - 1:   # the first update reads the comparison after the last held edge
            codes.append(logic.fine)
    return codes[1:]                  # sulvo_logic's settle holds MAP_EDGES updates


def tracking(**change):
    return loop.Settings(preset_fine=120, **loop.COSIM_TIES, **(loop_bench.tracking_settings() | change))


def test_gear_read_off_the_fine_codes():
    s = tracking()
    codes = filter_run(s)
    acquire, track = (s.alpha_acq, loop.proportional(s.beta_acq)), (24, loop.proportional(1, 8))
    assert agreement.gear_updates(codes, [acquire] + [track] * (len(codes) - 1), 120) == len(codes)
    with pytest.raises(ValueError):   # read at twice the tracking step (or the acquisition step from the first)
        agreement.gear_updates(codes, [acquire] + [(24, loop.proportional(3, 0))] * (len(codes) - 1), 120)
    with pytest.raises(ValueError):
        agreement.gear_updates(codes, [acquire] + [(s.alpha_acq, loop.proportional(s.beta_acq))] * (len(codes) - 1),
                               120)
    # a run that stayed at the bench's acquisition gains (gear_cycles 64, beta 18) is not read as tracking
    settling = filter_run(tracking(gear_cycles=64, alpha_acq=288, beta_acq=18))
    with pytest.raises(ValueError):
        agreement.gear_updates(settling, [acquire] + [track] * (len(settling) - 1), 120)
    with pytest.raises(ValueError):
        agreement.gear_updates(codes, [], 120)
    with pytest.raises(ValueError):
        agreement.gear_updates(codes, [(12,)] * len(codes), 120)


def test_tracking_registers_are_the_shipped_gains():
    shipped = loop.Settings()
    s = loop_bench.tracking_settings()
    assert (s["alpha_trk"], s["beta_trk"], s["beta_trk_frac"]) == (shipped.alpha_trk, shipped.beta_trk,
                                                                   shipped.beta_trk_frac) == (24, 1, 8)
    assert s["gear_cycles"] == 0 and (s["alpha_acq"], s["beta_acq"]) == (24, 2)   # the run's departures
    assert s["kick_cycle"] == -1 and s["fa_enable"] == 1
    assert loop_bench.TRACKING_CYCLES - loop.MAP_EDGES >= 32


def test_preset_file_carries_the_tracking_fraction(tmp_path):
    s = loop.Settings(**loop.COSIM_TIES, **loop_bench.tracking_settings())
    loop_bench.write_preset(tmp_path, s)
    words = [int(w, 16) for w in (tmp_path / "preset.hex").read_text().split()]
    order = loop_bench.PRESET_ORDER
    assert words[order.index("beta_trk_frac")] == 8 and order.index("beta_trk_frac") == 10   # the wrapper's word 10
    assert words[order.index("beta_trk")] == 1 and words[order.index("gear_cycles")] == 0
    assert words[order.index("kick_cycle")] == 0xFFFF                                          # no phase step


def blocks():
    codes = [(99, 128), (100, 0), (100, 128), (100, 255), (101, 128)]
    period = {99: 1.2315e-9, 100: 1.2308e-9, 101: 1.2301e-9}
    freqs = [1 / (period[c] + (f - 128) * 68e-15) for c, f in codes]
    table = {(dc, 0): 0.8e-9 + dc * 106e-12 for dc in range(16)} | {(0, df): 0.8e-9 + df * 1.54e-12
                                                                      for df in (1, 2, 4, 8, 16, 32, 64, 96, 127)}
    window = dict(bbpd_zero=-1e-12, dz_lo=-378e-12, dz_hi=382e-12, tau_dz=TAU)
    return agreement.preset_blocks(codes, freqs, table, window, 0.87e-9, 10.2e-9)[0]


def tracking_model(cycles=34, start=4e-12 + 0.75 * 1.2308e-9):   # the held edges carry three quarter periods
    b = blocks()
    s = loop.Settings(preset_coarse=100, preset_fine=128, gain_taps=int(round(1.2308e-9 / 106e-12 * 2**11)),
                      fine_per_tap=int(round(106 / 1.54 * 32)), **loop.COSIM_TIES,
                      **(loop_bench.tracking_settings() | dict(stage_weights=loop.nominal_weights(2203))))
    return b, s, loop.simulate(b, s, cycles + 1, start_phase=start).error[1:]


def test_model_residual_against_itself_and_a_moved_run():
    b, s, error = tracking_model()
    transistor, modelled, run, start = agreement.compare_tracking(b, s, error, 2)
    assert modelled == pytest.approx(transistor, abs=1e-16)
    assert run["error"][1] == pytest.approx(error[0], abs=1e-15)
    assert transistor[0] > 0
    # the same trajectory 5 ps late after the first edge: the mean moves, the model does not follow
    late = np.r_[error[:1], error[1:] + 5e-12]
    moved, modelled_late, _, _ = agreement.compare_tracking(b, s, late, 2)
    assert modelled_late == pytest.approx(modelled, abs=1e-16)
    assert moved[1] - modelled[1] == pytest.approx(5e-12, rel=1e-6) and moved[0] == pytest.approx(transistor[0])
    # twice the excursion about the mean doubles the transistor's RMS alone
    wide = error.copy()
    wide[2:] = transistor[1] + 2 * (error[2:] - transistor[1])
    doubled, _, _, _ = agreement.compare_tracking(b, s, wide, 2)
    assert doubled[0] == pytest.approx(2 * transistor[0])


def test_model_residual_garbled_input_raises():
    b, s, error = tracking_model()
    for bad in (error[:2], np.r_[np.nan, error[1:]], error.reshape(2, -1)):
        with pytest.raises(ValueError):
            agreement.compare_tracking(b, s, bad, 2)


def test_subfolder_is_the_threads_own(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = {}

    def other():
        seen["other"] = spice.folder()

    with spice.subfolder("tracking") as where:
        assert where == tmp_path / "tracking" == spice.folder() and where.is_dir()
        thread = threading.Thread(target=other)
        thread.start()
        thread.join()
    assert seen["other"] == tmp_path and spice.folder() == tmp_path
    for bad in ("", "a/b", ".."):
        with pytest.raises(spice.SimError):
            with spice.subfolder(bad):
                pass


TRK_TOP, CORNER_TOP = loop_bench.TRANSISTOR_TOP, loop_bench.WHOLE_TOP
tops = []   # the top of each open-loop run fake_chain's chain made


def fake_chain(monkeypatch, gain, settled_fine=60, target_fine=50.3):
    """lock_on_standin around a fake transistor DCO: open-loop error in ppm from its fine gain (s a code) about the
    code that gives 812.5 MHz; the stand-in run settled at settled_fine. Returns the fine codes it placed the
    reference at, and the open-loop runs it made."""
    placed, runs = [], []
    tops.clear()
    t_dco = 1 / presets.F_TARGET

    def open_loop(prefix, settings, top, *args):
        runs.append(prefix)
        tops.append(top)
        return settings          # the fake run's waves: the registers it held

    def place(prefix, waves, *args, **kwargs):
        placed.append(waves.preset_fine)
        period = t_dco + (waves.preset_fine - target_fine) * gain
        return 1e-7, [], (t_dco / period - 1) * 1e6, np.array([1e-7])

    stand_in = dict(ref=np.arange(1, 81) * 20e-9, fine=np.full(80, settled_fine), t=np.array([0, 2e-6]),
                    w={"coarse": np.array([101, 101])})
    monkeypatch.setattr(loop_bench, "open_loop", open_loop)
    monkeypatch.setattr(loop_bench, "place_reference", place)
    monkeypatch.setattr(loop_bench, "closed_run", lambda *args: stand_in)
    monkeypatch.setattr(loop_bench, "settling_figures", lambda *args: ({"locked": 1}, np.full(80, -17e-12)))
    monkeypatch.setattr(spice, "figure", lambda name, value: None)
    return placed, runs


@pytest.mark.parametrize("gain", [83.6e-15, 54e-15])
def test_second_trim_steps_by_the_gain_the_first_met(monkeypatch, gain):
    placed, _ = fake_chain(monkeypatch, gain)
    _, second, *_ = loop_bench.lock_on_standin("tracking_", loop.Settings(), TAU, CENTRE, 68.4e-15, TRK_TOP, trims=2)
    assert placed[1] == 60 and len(placed) == 4     # the stand-in's open-loop run, its lock, then two trims
    assert abs(second.preset_fine - 50.3) <= 0.5               # within half an LSB of 812.5 MHz
    one, _ = fake_chain(monkeypatch, gain)
    _, first, *_ = loop_bench.lock_on_standin("", loop.Settings(), TAU, CENTRE, 68.4e-15, CORNER_TOP)
    assert len(one) == 3 and first.preset_fine == 60 + round(-(60 - 50.3) * gain / 68.4e-15)   # the corners' trim
    assert tops == [loop_bench.STANDIN_TOP, CORNER_TOP, CORNER_TOP]     # the corners' runs from lock: the whole top


def shared_run(settings):
    start = Future()
    start.set_result(settings)   # the fake waves of the settling chain's open-loop run at the presets
    return start


@pytest.mark.parametrize("target, trimmed", [(50.3, 50), (51.1, 51), (47.0, 47)])
def test_trim_from_the_settling_chains_open_loop_run(monkeypatch, target, trimmed):
    placed, runs = fake_chain(monkeypatch, 83.6e-15, target_fine=target)
    at_presets = loop.Settings(preset_coarse=101, preset_fine=51)
    _, second, *_ = loop_bench.lock_on_standin("tracking_", at_presets, TAU, CENTRE, 68.4e-15, TRK_TOP, trims=2,
                                               start=shared_run(at_presets))
    assert placed[1] == 51 and second.preset_fine == trimmed    # from the presets, not the stand-in's fine 60
    # one transistor open-loop run at the trimmed codes even for a zero trim, a second only where the first missed
    assert runs == ["tracking_standin_", "tracking_transistor_trim_"] + ["tracking_transistor_trim2_"] * (target < 49)
    assert placed[2] == 51 + round(-(51 - target) * 83.6 / 68.4)   # the first trim by K_T


def test_a_stand_in_lock_at_another_coarse_code_runs_its_own_open_loop(monkeypatch):
    placed, runs = fake_chain(monkeypatch, 83.6e-15)
    at_presets = loop.Settings(preset_coarse=100, preset_fine=51)   # the stand-in settled at coarse 101
    loop_bench.lock_on_standin("tracking_", at_presets, TAU, CENTRE, 68.4e-15, TRK_TOP, trims=2, start=shared_run(at_presets))
    assert placed[1] == 60 and runs[1] == "tracking_transistor_"


def test_a_failed_shared_run_reaches_the_waiting_chain():
    start = Future()
    with pytest.raises(spice.SimError):
        loop_bench.share(start, lambda: (_ for _ in ()).throw(spice.SimError("prerun failed")))
    with pytest.raises(spice.SimError):
        start.result(timeout=1)
    done = Future()
    assert loop_bench.share(done, lambda: 3) == 3 and done.result(timeout=1) == 3


def test_trim_on_a_period_that_falls_with_fine_fails(monkeypatch):
    fake_chain(monkeypatch, -60e-15)
    with pytest.raises(spice.SimError):
        loop_bench.lock_on_standin("tracking_", loop.Settings(), TAU, CENTRE, 68.4e-15, TRK_TOP, trims=2)


def test_half_bank_gain_of_the_grids_middle_code():
    grid = [(100, 0), (98, 128), (99, 128), (100, 128), (101, 128), (102, 128), (100, 255)]
    periods = np.array([1220.05, 1220.296, 1225.71, 1230.544, 1236.014, 1241.12, 1237.496]) * 1e-12
    low = loop_bench.half_bank_gain(grid, 1 / periods, 51)
    high = loop_bench.half_bank_gain(list(reversed(grid)), 1 / periods[::-1], 200)   # order of the points free
    assert low == pytest.approx(10.494e-12 / 128) and high == pytest.approx(6.952e-12 / 127)
    assert loop_bench.half_bank_gain(grid, 1 / periods, 128) == low    # 128 closes the lower half
    assert loop_bench.half_bank_gain(grid[1:], 1 / periods[1:], 51) is None            # no fine 0 at the middle
    falling = periods.copy()
    falling[0] = 1240e-12
    assert loop_bench.half_bank_gain(grid, 1 / falling, 51) is None                    # a period that falls


@pytest.mark.parametrize("first_gain, runs", [(None, 2), (83.6e-15, 1)])
def test_first_trim_from_the_presets_by_the_half_banks_gain(monkeypatch, first_gain, runs):
    _, made = fake_chain(monkeypatch, 83.6e-15, target_fine=45.0)
    at_presets = loop.Settings(preset_coarse=101, preset_fine=51)
    _, second, *_ = loop_bench.lock_on_standin("tracking_", at_presets, TAU, CENTRE, 68.4e-15, TRK_TOP, trims=2,
                                               start=shared_run(at_presets), first_gain=first_gain)
    assert second.preset_fine == 45 and len(made) - 1 == runs      # K_T's trim overshoots to 44, then back
    _, made = fake_chain(monkeypatch, 83.6e-15, settled_fine=51, target_fine=45.0)
    loop_bench.lock_on_standin("", at_presets, TAU, CENTRE, 68.4e-15, CORNER_TOP, first_gain=30e-15)   # corners: K_T
    assert made == ["standin_", "transistor_", "transistor_trim_"]
