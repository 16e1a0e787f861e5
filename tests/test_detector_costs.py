# Plant-side effects of sulvo/studies/detector_costs.py: the dead zone's hysteresis, the BBPD zero, the shaped DTC
# and its open-loop error spur, and the parameter checks.
import dataclasses

import numpy as np
import pytest

from model import loop, sampled
from sulvo.studies import detector_costs as costs

TAU, HYST = 400e-12, 30e-12


def plant_at(hysteresis):
    blocks = loop.Blocks(period=lambda c, f: 1.25e-9, dtc_delay=lambda dc, df: 0.0, tau_dz=TAU,
                         dz_hysteresis=hysteresis)
    return loop.Plant(blocks, 256, 128, 16, 0, 0)


def decisions(plant, errors):
    """dz_out of each comparison with the feedback edge placed at each error (s) from reference edge 0."""
    out = []
    for err in errors:
        plant.t_div = err - plant.b.fixed_delay
        out.append(plant.compare()[1])
        assert plant.err == pytest.approx(err, abs=1e-15)
    return out


def test_window_edge_moves_out_only_after_an_inside_decision():
    ps = 1e-12
    errors = [0, 415 * ps, 435 * ps, 415 * ps, 399 * ps, -415 * ps, -431 * ps, -401 * ps, -400 * ps]
    assert decisions(plant_at(HYST), errors) == [False, False, True, True, False, False, True, True, False]
    assert decisions(plant_at(0.0), errors) == [False, True, True, True, False, True, True, True, False]


def test_no_hysteresis_is_the_old_window_on_every_cycle():
    c = costs.corner_set("ss_cold")
    dco = costs.dco_table(c)
    table = costs.linear_dtc(c["tap"], c["lsb"])
    b = costs.blocks(c, dco, table, dz_hysteresis=0.0)
    s = dataclasses.replace(costs.registers(c, dco, table), kick_cycle=-1, carry_enable=1,
                            fcw=12 << 20, preset_coarse=dco.codes_for(600e6)[0])
    r = sampled.run(b, s, 1000, hop=(200, 17 << 20))        # the aid leaves and re-enters the window (~700)
    rule = np.abs(r["pfd_error"] - b.dz_centre) > b.tau_dz
    assert r["dz_out"].sum() > 20
    assert np.array_equal(r["dz_out"].astype(bool), rule)
    # 150 ps: the aid's last jumps into the window (~730) leave errors in the band above an inside decision
    with_hysteresis = sampled.run(dataclasses.replace(b, dz_hysteresis=150e-12), s, 1000, hop=(200, 17 << 20))
    assert not np.array_equal(with_hysteresis["dz_out"], r["dz_out"])


def test_hysteresis_that_closes_the_window_raises():
    with pytest.raises(ValueError):
        plant_at(-TAU)


@pytest.mark.parametrize("offset", [20e-12, -20e-12])
def test_bbpd_zero_moves_the_locked_phase_with_its_sign(offset):
    c = costs.corner_set("tt")
    dco = costs.dco_table(c)
    table = costs.linear_dtc(c["tap"], c["lsb"])
    base = costs.registers(c, dco, table)
    centred = costs.locked_phase(costs.blocks(c, dco, table, bbpd_zero=0.0), base, 1)
    moved = costs.locked_phase(costs.blocks(c, dco, table, bbpd_zero=offset), base, 1)
    assert centred["locked"] and moved["locked"]
    assert moved["mean"] - centred["mean"] == pytest.approx(offset, rel=0.2)


def test_shaped_dtc_reads_its_targets_on_the_dtc_bench_fit():
    table, shape = costs.shaped_dtc(187.4e-12, 2.186e-12, 0.317)
    read = costs.bench_reading(table)
    assert read["tap_ps"] == pytest.approx(187.4, rel=1e-4)
    assert read["fine_lsb_ps"] == pytest.approx(2.186, rel=1e-4)
    assert read["inl_pct"] == pytest.approx(0.317, rel=1e-3)
    assert shape["stage"] > 0 and shape["bow"] > 0
    linear, flat = costs.shaped_dtc(187.4e-12, 2.186e-12, 0.0)
    assert costs.bench_reading(linear)["inl_ps"] == pytest.approx(0, abs=1e-6)
    assert flat == {"stage": 0.0, "bow": 0.0}
    assert costs.shaped_dtc(187.4e-12, 2.186e-12, 0.317, stage_share=1.0)[1]["bow"] == 0


def test_open_loop_error_spur_scales_with_the_error():
    small, _ = costs.shaped_dtc(187.4e-12, 1.6e-12, 0.2, stage_share=1.0)     # fine range 1.08 taps
    large, _ = costs.shaped_dtc(187.4e-12, 1.6e-12, 0.4, stage_share=1.0)
    level_small, peak_small = costs.dtc_error_spur(small, 1 / 64)
    level_large, peak_large = costs.dtc_error_spur(large, 1 / 64)
    assert level_large - level_small == pytest.approx(6.0, abs=1.0)     # twice the error: 6 dB
    assert peak_large / peak_small == pytest.approx(2.0, rel=0.1)
    _, quantised = costs.dtc_error_spur(costs.linear_dtc(187.4e-12, 2.0e-12), 1 / 64)
    assert 0.25 * 2.0e-12 < quantised <= 0.55 * 2.0e-12                   # half an LSB of rounding


def test_missing_or_wrong_parameters_raise():
    c = costs.corner_set("ff_hot")
    with pytest.raises(ValueError, match="tau_dz"):
        costs.check_set({k: v for k, v in c.items() if k != "tau_dz"})
    with pytest.raises(ValueError):
        costs.shaped_dtc(187.4e-12, 2.186e-12, -0.1)
    with pytest.raises(ValueError):
        costs.shaped_dtc(0.0, 2.186e-12, 0.3)
