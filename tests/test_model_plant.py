# Tests of the model's block fits: DCO bands from the coarse ladders, DTC tables.
import numpy as np
import pytest

from model import plant

WEIGHTS = 3e-12 * 2.0 ** np.arange(9)


def ladder_periods(weights=WEIGHTS, base=0.66e-9, bow=0.2e9):
    codes = plant.coarse_ladders()
    load = plant.bit_matrix(codes) @ weights
    return codes, base + load + bow * load ** 2


def test_coarse_fit_recovers_unmeasured_codes():
    codes, periods = ladder_periods()
    every, residue = plant.fit_coarse(codes, periods)
    load = plant.bit_matrix(np.arange(512)) @ WEIGHTS
    assert residue < 1e-15
    assert np.max(np.abs(every - (0.66e-9 + load + 0.2e9 * load ** 2))) < 1e-15


def test_coarse_fit_reads_a_doubled_weight():
    weights = WEIGHTS.copy()
    weights[4] *= 2
    every, _ = plant.fit_coarse(*ladder_periods(weights))
    every_nominal, _ = plant.fit_coarse(*ladder_periods())
    step = every[16] - every[0]
    assert step == pytest.approx(2 * (every_nominal[16] - every_nominal[0]), rel=0.05)


def test_coarse_fit_refuses_short_or_baseless_tables():
    codes, periods = ladder_periods()
    with pytest.raises(ValueError):
        plant.fit_coarse(codes[:6], periods[:6])
    with pytest.raises(ValueError):
        plant.fit_coarse(codes[1:], periods[1:])


def dco_model(kt=0.2e-12):
    codes, low = ladder_periods()
    return plant.Dco(codes, low, low + 255 * kt)


def test_dco_codes_for_lands_inside_the_band():
    model = dco_model()
    coarse, fine = model.codes_for(812.5e6)
    assert 0 <= fine <= 255
    assert model.period(coarse, fine) == pytest.approx(1 / 812.5e6, abs=0.2e-12)
    with pytest.raises(ValueError):
        model.codes_for(5e9)


def test_dco_fine_must_slow_the_ring():
    codes, low = ladder_periods()
    with pytest.raises(ValueError):
        plant.Dco(codes, low, low - 1e-12)


def dtc_codes():
    return [(dc, 0) for dc in range(0, 32, 4)] + [(31, 0)] + [(0, df) for df in (16, 32, 64, 127)] + [(16, 64)]


def test_dtc_gains_and_tables():
    codes = dtc_codes()
    table = plant.Dtc(codes, [0.3e-9 + dc * 70e-12 + df * 0.8e-12 for dc, df in codes])
    assert table.t0 == pytest.approx(0.3e-9)
    assert table.tap == pytest.approx(70e-12)
    assert table.lsb == pytest.approx(0.8e-12)
    assert table.delay(5, 3) == pytest.approx(5 * 70e-12 + 3 * 0.8e-12)
    assert table.inl() < 1e-18 and table.separable_error < 1e-18


def test_dtc_inl_and_interaction_are_seen():
    codes = dtc_codes()
    bowed = [0.3e-9 + dc * 70e-12 + 10e-12 * np.sin(np.pi * dc / 31) + df * 0.8e-12 + (5e-12 if dc and df else 0)
             for dc, df in codes]
    table = plant.Dtc(codes, bowed)
    assert table.inl() == pytest.approx(10e-12, rel=0.05)
    assert table.separable_error == pytest.approx(5e-12, rel=0.05)


def test_dtc_refuses_incomplete_tables():
    codes = dtc_codes()
    delays = [1e-9] * len(codes)
    with pytest.raises(ValueError):
        plant.Dtc(codes[1:], delays[1:])          # no (0, 0)
    with pytest.raises(ValueError):
        plant.Dtc(codes, delays)                  # flat: no gain
    with pytest.raises(ValueError):
        plant.Dtc([c for c in codes if c != (31, 0)], delays[:-1])
