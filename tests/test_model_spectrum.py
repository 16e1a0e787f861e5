# Tests of the spur measurement: tones of known dBc, a doubled amplitude, the worst of two, bad input.
import numpy as np
import pytest

from model import spectrum

T_REF, F_OUT = 20e-9, 812.5e6


def edge_error(dbc, f_tone, m=2 ** 14, phase0=0.3):
    """Edge-time error (s) of a phase tone whose sidebands sit at dbc."""
    peak = 2 * 10 ** (dbc / 20)
    return peak * np.sin(2 * np.pi * f_tone * np.arange(m) * T_REF + phase0) / (2 * np.pi * F_OUT)


@pytest.mark.parametrize("f_tone", [50e6 / 64, 50e6 * 5 / 64, 1.2345e6])   # on a bin, on a bin, between bins
def test_known_tone(f_tone):
    phi = spectrum.phase(edge_error(-40, f_tone), F_OUT)
    assert spectrum.tones_dbc(phi, T_REF, [f_tone])[0] == pytest.approx(-40, abs=0.2)


def test_doubled_amplitude_reads_6db_higher():
    f = 50e6 / 64
    one = spectrum.tones_dbc(spectrum.phase(edge_error(-40, f), F_OUT), T_REF, [f])[0]
    two = spectrum.tones_dbc(spectrum.phase(2 * edge_error(-40, f), F_OUT), T_REF, [f])[0]
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_tone_absent_from_other_offsets():
    phi = spectrum.phase(edge_error(-40, 50e6 / 64), F_OUT)
    assert spectrum.tones_dbc(phi, T_REF, [50e6 * 8 / 64])[0] < -100


@pytest.mark.parametrize("levels", [(-38, -45), (-45, -38)])
def test_worst_of_two_channels_in_both_orders(levels):
    f = 50e6 / 64
    found = {k: spectrum.tones_dbc(spectrum.phase(edge_error(dbc, f), F_OUT), T_REF, [f])
             for k, dbc in zip((1, 4), levels)}
    channel, level = spectrum.worst(found)
    assert channel == (1, 4)[int(np.argmax(levels))]
    assert level == pytest.approx(-38, abs=0.2)


def test_spur_frequencies_of_a_channel():
    assert np.allclose(spectrum.spur_frequencies(1 / 4, 50e6), [12.5e6, 25e6])
    assert len(spectrum.spur_frequencies(1 / 64, 50e6)) == 32
    with pytest.raises(ValueError):
        spectrum.spur_frequencies(0, 50e6)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        spectrum.phase(np.zeros(100), F_OUT)
    x = edge_error(-40, 1e6)
    x[7] = np.nan
    with pytest.raises(ValueError):
        spectrum.phase(x, F_OUT)
    phi = spectrum.phase(edge_error(-40, 1e6), F_OUT)
    with pytest.raises(ValueError):
        spectrum.tones_dbc(phi, T_REF, [30e6])
    with pytest.raises(ValueError):
        spectrum.worst({})


def test_tone_at_half_the_reference():
    m, peak = 2 ** 14, 2 * 10 ** (-40 / 20)
    x = peak * (-1.0) ** np.arange(m) / (2 * np.pi * F_OUT)   # N = 16.5: the error alternates each cycle
    assert spectrum.tones_dbc(spectrum.phase(x, F_OUT), T_REF, [25e6])[0] == pytest.approx(-40, abs=0.1)
    assert spectrum.tones_dbc(spectrum.phase(2 * x, F_OUT), T_REF, [25e6])[0] == pytest.approx(-33.98, abs=0.1)
