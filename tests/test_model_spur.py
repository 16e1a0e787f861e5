# Spur bench's model part on made-up blocks: a linear DTC against one with fine bits 5 and 6 swapped.
import pytest

from model import loop, plant, presets
from sulvo import spice
from sulvo.benches import spur

TAP, LSB, KT = 110e-12, 1.3e-12, 74e-15
WINDOW = dict(bbpd_zero=0.0, dz_lo=-380e-12, dz_hi=380e-12, tau_dz=380e-12)


def dtc(swap=False):
    def fine(df):
        if swap:   # bit 5 drives bit 6's capacitor and the other way round
            b5, b6 = (df >> 5) & 1, (df >> 6) & 1
            df = (df & 0x1F) | (b6 << 5) | (b5 << 6)
        return df * LSB
    last = spur.reach(spur.FINE_CODES, [0.8e-9 + dc * TAP + fine(df) for dc, df in spur.FINE_CODES])
    codes = spur.tap_codes(last) + spur.FINE_CODES
    return plant.Dtc(codes, [0.8e-9 + dc * TAP + fine(df) for dc, df in codes], coarse_max=last)


def worst(table, mu_w=spur.LMS_MU_W):
    base = presets.design(100, plant.FINE_MID, KT, table.tap, table.lsb, WINDOW["tau_dz"])
    return {name: spur.channel_spurs(table, WINDOW, KT, base, fraction, mu_w=mu_w)
            for name, fraction in spur.channels(table, 1 / presets.F_TARGET).items()}


def test_channel_dco_holds_the_channel_at_mid_fine():
    model = plant.ChannelDco(1 / 812.5e6, KT)
    assert model.period(7, plant.FINE_MID) == pytest.approx(1 / 812.5e6, rel=1e-12)
    assert model.period(7, plant.FINE_MID + 10) - model.period(300, plant.FINE_MID) == pytest.approx(10 * KT)
    with pytest.raises(ValueError):
        plant.ChannelDco(1 / 812.5e6, -KT)


def test_channels_hold_the_row_and_a_tap_boundary():
    found = spur.channels(dtc(), 1 / 812.5e6)
    assert [found[f"k{k}"] for k in (1, 4, 8, 16, 32)] == [k / 64 for k in (1, 4, 8, 16, 32)]
    assert found["tap"] * loop.FRAC == round(TAP * 812.5e6 * loop.FRAC)


def test_swapped_fine_bits_raise_the_spur():
    clean, swapped = worst(dtc()), worst(dtc(swap=True), mu_w=4)
    level_clean = max(r["level"] for r in clean.values())
    level_swapped = max(r["level"] for r in swapped.values())
    assert level_swapped > level_clean + 6
    # at the bench's weight step too (it drove the map past the table's reach while the map had no stages)
    at_bench_step = max(r["level"] for r in worst(dtc(swap=True)).values())
    assert at_bench_step > level_clean + 6 and at_bench_step > -35
    ideal = 1 / 812.5e6 / TAP * 2 ** 11
    assert clean["k16"]["gain"] / ideal == pytest.approx(1, abs=0.005)
    assert clean["k16"]["ratio"] == pytest.approx(TAP / LSB * 32, rel=0.01)


def test_dtc_gain_reads_the_realised_slope():
    import numpy as np
    t_dco = 1 / 812.5e6
    q = (np.arange(64) % 4) / 4 + 0.01
    result = {"residue": q, "dtc_delay": 1.02 * q * t_dco + 3e-12}
    assert spur.dtc_gain(result, slice(None), t_dco) == pytest.approx(1.02, rel=1e-9)
    result = {"residue": q, "dtc_delay": 0.97 * q * t_dco}
    assert spur.dtc_gain(result, slice(None), t_dco) == pytest.approx(0.97, rel=1e-9)


def test_dtc_gain_needs_a_moving_residue():
    import numpy as np
    from sulvo import spice
    t_dco = 1 / 812.5e6
    with pytest.raises(spice.SimError):
        spur.dtc_gain({"residue": np.full(64, 0.25), "dtc_delay": np.full(64, 300e-12)}, slice(None), t_dco)
    with pytest.raises(spice.SimError):
        spur.dtc_gain({"residue": np.array([0.0, 0.5]), "dtc_delay": np.array([0.0, 1e-10])}, slice(None), t_dco)
    q = (np.arange(64) % 4) / 4
    with pytest.raises(spice.SimError):
        spur.dtc_gain({"residue": q, "dtc_delay": np.where(q > 0.5, np.nan, q)}, slice(None), t_dco)


def test_tap_reach_from_the_fine_deck():
    def reach(tap, codes=spur.REACH_CODES):
        return spur.reach(codes, [0.8e-9 + dc * tap + df * LSB for dc, df in codes])
    assert reach(TAP) == 15                  # 1.2488 ns over 110 ps: 11.4 taps, then 12 and 3 of margin
    assert reach(2 * TAP) == 9 and reach(TAP / 2) == 26
    assert reach(TAP / 4) == 31              # never past the line
    assert spur.tap_codes(9) == [(dc, 0) for dc in range(10)] + [(16, 0)]
    with pytest.raises(Exception):
        reach(-TAP)                          # a delay that falls with its code
    assert reach(TAP, spur.FINE_CODES) == 15   # the same codes inside another deck
    with pytest.raises(spice.SimError):
        spur.reach(spur.REACH_CODES, [1e-9] * 5)   # a deck that lost its codes
    with pytest.raises(KeyError):
        spur.reach([(0, 127), (30, 127)], [1e-9, 2e-9])   # the codes it needs not run


def test_table_has_no_tap_above_its_reach():
    table = dtc()
    assert table.coarse_max == 15
    assert table.delay(15, 0) == pytest.approx(15 * TAP)
    with pytest.raises(ValueError):
        table.delay(16, 0)                   # measured for the stage weights, above the loop's reach
    codes = [(dc, 0) for dc in range(10)] + [(0, 127)]
    with pytest.raises(ValueError):          # taps to 9 do not reach a table to 15
        plant.Dtc(codes, [dc * TAP + df * LSB for dc, df in codes], coarse_max=15)


def test_tap_channel_clears_the_lobes():
    from model import spectrum
    # a fraction whose 4th line falls 10 kHz below f_ref/2: no level can be read there
    bad = round((0.5 - 10e3 / spur.F_REF) / 4 * loop.FRAC) / loop.FRAC
    lines = spectrum.spur_frequencies(bad, spur.F_REF, spur.HARMONICS)
    assert not spectrum.resolvable(lines, spur.T_REF, spur.RECORD)
    assert spectrum.resolvable([25e6], spur.T_REF, spur.RECORD)               # the f_ref/2 line itself
    assert not spectrum.resolvable([1e3], spur.T_REF, spur.RECORD)            # inside DC's lobe

    class Table:
        tap = bad / 812.5e6
    found = spur.channels(Table(), 1 / 812.5e6)["tap"]
    assert found != bad and abs(found - bad) * loop.FRAC <= 256
    assert spectrum.resolvable(spectrum.spur_frequencies(found, spur.F_REF, spur.HARMONICS), spur.T_REF, spur.RECORD)
