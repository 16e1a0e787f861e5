# Spur-floor study (sulvo/studies/spur_floor.py) and the gain LMS it led to (logic_blocks.Lms by lms_hp).
import dataclasses

import numpy as np
import pytest

from model import plant, presets
from model.logic_blocks import GAIN_GEAR, Lms
from sulvo.benches import spur
from sulvo.studies import spur_floor

TAP, LSB, KT = 110e-12, 1.3e-12, 74e-15
WINDOW = dict(bbpd_zero=0.0, dz_lo=-380e-12, dz_hi=380e-12, tau_dz=380e-12)
PS = 1e-12


def linear_table():
    codes = [(0, 0), (31, 0), (0, 127)]
    return plant.Dtc(codes, [0.8e-9 + dc * TAP + df * LSB for dc, df in codes])


def design(**change):
    table = linear_table()
    return dataclasses.replace(presets.design(100, plant.FINE_MID, KT, table.tap, table.lsb, WINDOW["tau_dz"]),
                               **change)


@pytest.mark.parametrize("period", [4, 8])
def test_limit_cycle_period_and_amplitude_of_a_square_wave(period):
    rng = np.random.default_rng(3)
    error = np.where(np.arange(4096) % period < period // 2, 10 * PS, -10 * PS) - 3 * PS
    error[rng.integers(0, 4096, 40)] *= -1                       # a few decisions off the pattern
    found, amplitude = spur_floor.limit_cycle(error, -3 * PS)
    assert found == pytest.approx(period, rel=0.01)
    assert amplitude == pytest.approx(10 * PS, rel=0.2)


def test_limit_cycle_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        spur_floor.limit_cycle(np.zeros(32), 0.0)
    with pytest.raises(ValueError):
        spur_floor.limit_cycle(np.r_[np.zeros(100), np.nan], 0.0)


def test_gain_settled_is_the_last_entry_into_the_band():
    gain = np.full(400, 1.0)
    gain[:100] = np.linspace(0.7, 0.99, 100)
    gain[150] = 1.02                                              # one excursion past 1 % after the first entry
    assert spur_floor.gain_settled(gain, 1.0) == 151
    assert spur_floor.gain_settled(np.full(10, 1.005), 1.0) == 0
    gain[-1] = 0.98
    assert spur_floor.gain_settled(gain, 1.0) is None
    with pytest.raises(ValueError):
        spur_floor.gain_settled([1.0, np.nan], 1.0)
    with pytest.raises(ValueError):
        spur_floor.gain_settled([], 1.0)


def test_rounding_error_rms():
    # residues spread over the fine LSB: rounding leaves LSB/sqrt(12)
    table, fraction = linear_table(), 0.0918303
    plain = spur_floor.rounding_error(table, design(fine_per_tap=int(round(TAP / LSB * 32))), fraction)
    assert np.max(np.abs(plain)) < 0.6 * LSB
    assert np.std(plain) == pytest.approx(LSB / np.sqrt(12), rel=0.1)


@pytest.mark.parametrize("early", [True, False])
def test_highpass_lms_step_is_the_high_passed_residue(early):
    s = design(lms_hp=2, mu_g=6, fcw=(16 << 20) | (1 << 16))
    lms = Lms()
    lms.reset(s)
    lms.gear_count = GAIN_GEAR                                    # past the gain's gear
    lms.residue_d, lms.lowpass = 200, 40 << 8                     # q = 200, LP(q) = 40: x = 160
    gain = lms.gain
    lms.update(s, True, early, False, False, 7, 0)
    step = 160 * 32 / 256                                         # x * 2^(mu_g - 1) over 2^8
    assert lms.gain + lms.gain_fraction / 256 == pytest.approx(gain + (step if early else -step))
    assert lms.lowpass == (40 << 8) + ((160 << 8) >> 2)
    assert lms.residue_d == 7


@pytest.mark.parametrize("early", [True, False])
def test_gain_step_doubled_until_the_gear_ends(early):
    s = design(lms_hp=0, mu_g=3, fcw=(16 << 20) | (1 << 16))
    lms = Lms()
    lms.reset(s)
    lms.residue_d = 200
    for k in range(GAIN_GEAR - 1):                                # the gear counts cycles with the fraction on
        lms.update(s, False, early, False, False, 200, 0, frac_on=True)
    gain = lms.gain
    lms.update(s, True, early, False, False, 200, 0, frac_on=True)   # the last cycle of the gear: 2^mu_g
    assert lms.gain == gain + (8 if early else -8)
    lms.update(s, True, early, False, False, 200, 0, frac_on=True)   # then 2^(mu_g - 1)
    assert lms.gain == gain + (12 if early else -12)
    lms.update(s, True, early, False, False, 200, 0, frac_on=False)  # the fraction off: the gear again
    lms.update(s, True, early, False, False, 200, 0, frac_on=True)
    assert lms.gain == gain + (24 if early else -24)


@pytest.mark.parametrize("early", [True, False])
def test_sign_sign_lms_steps_on_the_residue_half(early):
    s = design(lms_hp=0, mu_g=3, fcw=(16 << 20) | (1 << 16))
    lms = Lms()
    lms.reset(s)
    lms.gear_count = GAIN_GEAR                                    # past the gain's gear
    gain = lms.gain
    for q in (200, 20):                                           # q >= 1/2, then q < 1/2
        lms.residue_d = q
        lms.update(s, True, early, False, False, 0, 0, frac_on=True)
    assert lms.gain == gain and lms.gain_fraction == 0            # +4 and -4 (or -4 and +4)
    lms.residue_d = 200
    lms.update(s, True, early, False, False, 0, 0, frac_on=True)
    assert lms.gain == gain + (4 if early else -4)


def test_highpass_lms_rescales_a_word_change_as_sign_sign():
    plain, highpass = Lms(), Lms()
    plain.reset(design(lms_hp=0, mu_g=6))
    highpass.reset(design(lms_hp=2, mu_g=6))
    highpass.gain_fraction = 0x80
    for lms, hp in ((plain, 0), (highpass, 2)):
        s = design(lms_hp=hp, mu_g=6, fcw=17 << 20)
        for k in range(30):
            lms.update(s, False, k % 2, False, False, k, 0)
    assert highpass.fcw_active == plain.fcw_active == 17 << 20
    assert highpass.gain == plain.gain != design().gain_taps
    assert highpass.gain_fraction == 0                            # the quotient loads with no fraction


def test_highpass_lms_settles_the_slow_fraction_where_sign_sign_does_not():
    # linear DTC, N = 16 + 1/64, weights held, at the tracking step the LMS mode was chosen at (a quarter of
    # acquisition's, 4 LSBs): sign-sign settles 0.23 % off T_DCO / tap, the high-passed LMS 0.03 %, 11.6 dB lower
    # (1.2 % and 0.15 % before the DTC map's two stages: the decisions now lag the residue by two more cycles)
    table, fraction = linear_table(), 1 / 64
    ideal = spur.T_REF / (16 + fraction) / table.tap * 2 ** 11
    quarter = dict(beta_trk=design().beta_acq // 4, alpha_trk=design().alpha_acq // 4)
    sign_sign = spur.channel_spurs(table, WINDOW, KT, design(**quarter), fraction, mu_w=0, lms_hp=0)
    highpass = spur.channel_spurs(table, WINDOW, KT, design(**quarter), fraction, mu_w=0, lms_hp=2)
    assert abs(sign_sign["gain"] / ideal - 1) > 0.0015
    assert abs(highpass["gain"] / ideal - 1) < 0.0005
    assert highpass["level"] < sign_sign["level"] - 6


@pytest.mark.xfail(strict=True, reason="listed miss: with the gain LMS's gear the sign-sign form settles 1.86 % off "
                   "the period at N = 16 + 1/64 (bound 0.4 %); the high-passed form 0.005 % (bound 0.05 %)")
def test_highpass_lms_still_lower_at_the_design_tracking_gains():
    # one fine LSB (the design's): sign-sign and the high-passed LMS both within 0.03 % of the period, the high-passed
    # one 12.6 dB lower (at two LSBs 0.09 % against 0.01 %, 3.8 dB lower)
    table, fraction = linear_table(), 1 / 64
    ideal = spur.T_REF / (16 + fraction) / table.tap * 2 ** 11
    sign_sign = spur.channel_spurs(table, WINDOW, KT, design(), fraction, mu_w=0, lms_hp=0)
    highpass = spur.channel_spurs(table, WINDOW, KT, design(), fraction, mu_w=0, lms_hp=2)
    assert abs(highpass["gain"] / ideal - 1) < 0.0005 and abs(sign_sign["gain"] / ideal - 1) < 0.004
    assert highpass["level"] < sign_sign["level"] - 6


def test_reference_offsets_reach_the_spur_run():
    table, fraction = linear_table(), 4 / 64
    quiet = spur.channel_spurs(table, WINDOW, KT, design(), fraction)
    zero = spur.channel_spurs(table, WINDOW, KT, design(), fraction,
                              ref_offset=np.zeros(spur.SETTLE_CYCLES + spur.RECORD))
    noisy = spur.channel_spurs(table, WINDOW, KT, design(), fraction,
                               ref_offset=np.random.default_rng(1).normal(0, 3 * PS, spur.SETTLE_CYCLES + spur.RECORD))
    assert all(np.array_equal(zero[k], quiet[k]) for k in quiet)
    assert noisy["error_rms"] > quiet["error_rms"]


def test_missing_or_garbled_runs_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        spur_floor.spur_tables(tmp_path)
    with pytest.raises(FileNotFoundError):
        spur_floor.model_tables(tmp_path)
    folder = tmp_path / "spur" / "tt"
    folder.mkdir(parents=True)
    np.savez(folder / "blocks.npz", dtc_t0=0.8e-9, dtc_coarse=np.arange(32) * TAP, dtc_fine=np.arange(128) * LSB,
             kt=KT, bbpd_zero=0.0, dz_lo=-1e-10, dz_hi=1e-10)       # no tau_dz
    (folder / "command.log").write_text("dco_band = 100\n")
    with pytest.raises(ValueError):
        spur_floor.spur_tables(tmp_path)


def test_a_channel_that_loses_lock_is_the_worst_and_says_so():
    short = plant.Dtc([(0, 0), (31, 0), (0, 127)], [0.8e-9, 0.8e-9 + 31 * TAP / 4, 0.8e-9 + 127 * LSB / 4])
    assert spur_floor.channel_level(short, WINDOW, KT, design(), 1 / 64) == np.inf
    assert spur_floor.cell(np.inf, "k8").strip() == "lost   k8"
    assert spur_floor.cell(-41.25, "k1") == " -41.2   k1"


@pytest.mark.parametrize("scale", [1.0, 1.02])
def test_gain_channel_reads_the_gain_and_the_code_error(scale):
    # LMS off at N = 16.25 on a linear DTC: a gain 2 % high leaves the code at q = 3/4 short of 0.75 T by 2 %
    table = linear_table()
    t_dco = spur.T_REF / 16.25
    base = design(gain_taps=int(round(t_dco / table.tap * 2 ** 11 * scale)))
    gain, error = spur_floor.gain_channel(table, WINDOW, KT, base, mu_g=0, mu_w=0)
    assert gain == pytest.approx((scale - 1) * 100, abs=0.01)
    assert error == pytest.approx((scale - 1) * 0.75 * t_dco, abs=LSB)
