"""Tests of the supply-transfer decks and their readers (no simulation): the instances and their supplies, the
regulator's deck and its table against a stand-in transfer, known delays and periods read back with their signs,
and missing or garbled outputs."""

import numpy as np
import pytest

from sulvo import spice
from sulvo.characterise import supply

TODAY = ".subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss\n"
REGULATED = ".subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7\n+ ckv vdd_dco vdd vss params: wire=1\n"
STEP = 1e-12


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "c.spice"), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    return tmp_path


def square(t, rises, high, vdd=1.8, edge=20e-12):
    """A wave rising (linearly over edge, centred on each time in rises) and falling high later."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - high) / edge + 0.5, 0, 1)
    return vdd * v


def test_dco_ports_today_and_regulated():
    assert supply.dco_ports(TODAY)[-3:] == ["ckv", "vdd", "vss"]
    assert supply.dco_ports(REGULATED)[-4:] == ["ckv", "vdd_dco", "vdd", "vss"]
    with pytest.raises(spice.SimError):
        supply.dco_ports(".subckt dtc a b vdd vss\n")


def test_ring_instances_raise_one_supply_each():
    assert supply.ring_instances(supply.dco_ports(TODAY)) == [("a", 0.0, 0.0), ("b", 0.01, 0.01)]
    assert supply.ring_instances(supply.dco_ports(REGULATED)) == [("a", 0.0, 0.0), ("b", 0.01, 0.0),
                                                                   ("c", 0.0, 0.01)]
    with pytest.raises(spice.SimError):
        supply.ring_instances(["ckv", "vcc", "gnd"])


def test_ring_deck_supplies(corner):
    body, _ = supply.ring_deck("r", supply.dco_ports(REGULATED), 100, 128)
    assert "vrail_b rail_b 0 PWL(0 0 5.0e-09 1.51)" in body
    assert "vdd_c vdd_c 0 PWL(0 0 5.0e-09 1.81)" in body
    assert "ckv_b rail_b vdd_b 0 dco" in body and "ckv_c rail_c vdd_c 0 dco" in body
    body, _ = supply.ring_deck("r", supply.dco_ports(TODAY), 100, 128)
    assert "vrail_b rail_b 0 PWL(0 0 5.0e-09 1.81)" in body and "ckv_b rail_b 0 dco" in body
    assert "xdco_c" not in body
    # code 100 = bits 2, 5, 6 on: their driver inputs low (the driver inverts)
    assert "vc2_src c2_src 0 0\n" in body and "vc0_src c0_src 0 1.8\n" in body


def test_dtc_and_refbuf_decks_raise_instance_b(corner):
    body = supply.dtc_deck("d")
    assert "vdtc_a vdd_a 0 1.8" in body and "vdtc_b vdd_b 0 1.81" in body
    assert "ckfb_a vdd_a 0 dtc" in body and "ckfb_b vdd_b 0 dtc" in body
    assert "vbuf_b vdd_b 0 1.81" in supply.refbuf_deck("r")
    assert "vdiv_b vdd_b 0 1.81" in supply.retime_deck("m")


def test_ldo_deck_loads_the_ring_current(corner):
    body = supply.ldo_deck("l", 4.4e-3)
    assert "rload vdd_dco 0 340.9" in body
    assert "xldo vref vdd_dco vdd 0 ldo" in body and "xvref vref vdd 0 vref" in body
    with pytest.raises(ValueError):
        supply.ldo_deck("l", 0.0)


def test_ldo_table_reads_a_stand_in_transfer(tmp_path):
    f = np.logspace(3, 9, 121)
    h = -0.003 / (1 + 1j * f / 1e6)
    path = tmp_path / "ldo.dat"
    np.savetxt(path, np.column_stack([f, h.real, h.imag]))
    table = supply.ldo_table(path)
    assert table(1e6) == pytest.approx(-0.003 / (1 + 1j), rel=0.01)
    assert table(0.0) == pytest.approx(-0.003, rel=0.01)


@pytest.mark.parametrize("text", [None, "", "1e3 1.0\n1e9 1.0\n", "frequency real imag\n", "1e3 1 0\n1e9 nan 0\n",
                                  "1e5 1 0\n1e9 1 0\n"])
def test_ldo_table_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "ldo.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimError):
        supply.ldo_table(path)


def test_dtc_reader_known_delays_and_signs():
    t = np.arange(0, 90e-9, STEP)
    rises = 5e-9 + np.arange(4) * 20e-9
    delay_a = np.array([1.2e-9, 1.0e-9, 1.6e-9, 4.5e-9])        # the first period: power-up code, not read
    delay_b = delay_a + np.array([0.0, -10e-12, -16e-12, -42e-12])
    v = {"rt_a": square(t, rises, 10e-9), "rt_b": square(t, rises, 10e-9),
         "fb_a": square(t, rises + delay_a, 3e-9), "fb_b": square(t, rises + delay_b, 3e-9)}
    delays, per_volt = supply.dtc_delays_of(t, v, 1.8)
    assert delays == pytest.approx([0, 0.6e-9, 3.5e-9], abs=0.05e-12)
    assert per_volt == pytest.approx([-1.0e-9, -1.6e-9, -4.2e-9], rel=0.01)
    v["fb_b"] = square(t, rises[:3] + delay_b[:3], 3e-9)        # a missing output edge
    with pytest.raises(spice.SimError):
        supply.dtc_delays_of(t, v, 1.8)


def test_refbuf_reader_sign():
    t = np.arange(0, 100e-9, STEP)
    rises = 2e-9 + np.arange(5) * 20e-9
    for shift, expected in ((3e-12, 0.3e-9), (-3e-12, -0.3e-9)):
        v = {"ref_in": square(t, rises, 10e-9), "ckref_a": square(t, rises + 0.2e-9, 10e-9),
             "ckref_b": square(t, rises + 0.2e-9 + shift, 10e-9)}
        assert supply.refbuf_lag_of(t, v, 1.8) == pytest.approx(expected, rel=0.02)


def test_retime_reader_known_lags():
    period = 1.2e-9
    t = np.arange(0, 80e-9, STEP)
    ck = np.arange(40, 66) * period
    div = ck[[5, 21]] + 0.3e-9                 # ckdiv 300 ps after a ckv edge (b 5 ps later)
    v = {"ckv": square(t, np.arange(66) * period, period / 2),
         "div_a": square(t, div, 8e-9), "div_b": square(t, div + 5e-12, 8e-9),
         "rt_a": square(t, ck[[6, 22]] + 80e-12, 8e-9), "rt_b": square(t, ck[[6, 22]] + 76e-12, 8e-9)}
    mmd, retime = supply.retime_lags_of(t, v, 1.8)
    assert mmd == pytest.approx(0.5e-9, rel=0.02)
    assert retime == pytest.approx(-0.4e-9, rel=0.02)


def test_ring_reader_known_period_stage_and_current():
    t = np.arange(0, 60e-9, STEP)
    instances = [("a", 0.0, 0.0), ("b", 0.01, 0.01)]
    v = {}
    for tag, period, stage in (("a", 1.2300e-9, 100e-12), ("b", 1.2180e-9, 98e-12)):
        rises = np.arange(1e-9, 60e-9, period)
        v[f"ring_{tag}"] = square(t, rises, period / 2, 1.8 if tag == "a" else 1.81)
        v[f"ckv_{tag}"] = square(t, rises + stage, period / 2)
        v[f"i_{tag}"] = np.full_like(t, -4.4e-3)
    found = supply.ring_of(t, v, instances, 1.8, 1.8, 10e-9)
    assert found["period"] == pytest.approx(1.23e-9, rel=1e-4)
    assert found["ring_per_volt"] == pytest.approx(-1.2e-9, rel=0.01)
    assert found["ckv_per_volt"] == pytest.approx(-0.2e-9, rel=0.02)
    assert found["current"] == pytest.approx(4.4e-3, rel=1e-6)

