# Tests of the model's block fits: DCO bands from the coarse ladders, DTC tables.
import numpy as np
import pytest

from model import plant

WEIGHTS = 3e-12 * 2.0 ** np.arange(9)
WEIGHTS[7] *= 0.9     # a weak MSB: the 127 -> 128 carry steps the period down


def true_period(code, fine=0):
    bits = (np.asarray(code)[..., None] >> np.arange(9)) & 1
    load = bits @ WEIGHTS
    return 0.66e-9 + load - 0.2e9 * load ** 2 + fine * 0.05e-12 * (1 + load / 1e-9)


def measured_dco(lo=100, hi=300):
    codes = sorted(set(plant.ladder()) | set(plant.dense_codes(lo, hi)))
    fine0 = {c: float(true_period(c)) for c in codes}
    fine255 = {c: float(true_period(c, 255)) for c in (0, lo, 207, hi, 511)}
    return plant.Dco(fine0, fine255)


def test_dense_codes_straddle_every_carry():
    codes = plant.dense_codes(100, 300)
    assert codes[0] == 100 and codes[-1] == 300
    for m in range(112, 300, 16):
        assert m - 1 in codes and m in codes
    assert 120 not in codes
    with pytest.raises(ValueError):
        plant.dense_codes(300, 100)


def test_dco_table_keeps_a_reversed_carry():
    model = measured_dco()
    assert model.low[128] < model.low[127]                      # the weak MSB's step is seen
    assert model.low[128] == pytest.approx(true_period(128), abs=1e-15)
    inside = np.arange(100, 301)
    assert np.max(np.abs(model.low[inside] - true_period(inside))) < 0.5e-12   # bits 0-3 near linear
    assert model.kt[207] == pytest.approx((true_period(207, 255) - true_period(207)) / 255, rel=1e-9)
    assert model.kt[180] == pytest.approx((true_period(180, 255) - true_period(180)) / 255, rel=0.05)


def test_dco_codes_for_lands_inside_the_band():
    model = measured_dco()
    coarse, fine = model.codes_for(812.5e6)
    assert 0 <= fine <= 255
    assert model.period(coarse, fine) == pytest.approx(1 / 812.5e6, abs=0.3e-12)
    with pytest.raises(ValueError):
        model.codes_for(5e9)


def test_locate_from_the_ladder():
    fine0 = {c: float(true_period(c)) for c in plant.ladder()}
    guess = plant.locate(fine0, 1 / float(true_period(200)))
    assert 127 <= guess <= 255


def test_dco_table_refuses_bad_tables():
    fine0 = {c: float(true_period(c)) for c in plant.ladder()}
    with pytest.raises(ValueError):
        plant.Dco({c: p for c, p in fine0.items() if c != 511}, {0: fine0[0] + 1e-12})
    with pytest.raises(ValueError):
        plant.Dco(fine0, {5: 1e-9})                               # fine 255 at a code not measured at 0
    with pytest.raises(ValueError):
        plant.Dco(fine0, {0: fine0[0] - 1e-12})                   # fine code speeds the ring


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
