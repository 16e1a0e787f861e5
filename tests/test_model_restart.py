"""The model's band-search restart (loop.Plant) as the divider and the dead-zone detector do it: released by the
reference edge after the restart, counting from the first DCO edge later than restart_delay, no comparison there."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop  # noqa: E402

T_DCO = 1.25e-9


def blocks(**kw):
    return loop.Blocks(period=lambda coarse, fine: T_DCO, dtc_delay=lambda dc, df: 0.0, fixed_delay=0.5e-9,
                       restart_delay=0.3e-9, **kw)


def restarted(start_phase, p=16):
    """A plant from a divider edge at start_phase - 0.5 ns, restarted by the logic edge after reference edge 0."""
    plant = loop.Plant(blocks(), 256, 128, p, 0, 0, start_phase=start_phase)
    plant.compare()
    plant.update(256, 128, p, 0, 0, 1)        # restart raised at this edge: reference edge 1 releases
    return plant


def test_release_counts_from_the_first_dco_edge_after_the_delay():
    plant = restarted(0.0)                   # DCO edges at -0.5 ns + k * 1.25 ns: 19.5 and 20.75 ns around edge 1
    assert plant.compare() == (True, False, False)   # BBPD early (divider output held high), out kept, sign late
    plant.update(256, 128, 16, 0, 0, 0)
    assert plant.compared is False
    # first counted edge 20.75 ns (19.5 is before 20 + 0.3 ns); retime takes ckdiv p + 1 periods on
    assert plant.t_div == pytest.approx(20.75e-9 + 17 * T_DCO, abs=1e-15)
    plant.compare()
    assert plant.err == pytest.approx(42.5e-9 - 40e-9, abs=1e-15) and plant.slips == 0


def test_an_edge_inside_the_delay_is_not_counted_and_one_after_it_is():
    # DCO edges at 20.2 ns: inside the 0.3 ns, so 21.45 ns counts; at 20.4 ns: counted
    for phase, first in ((0.7e-9, 21.45e-9), (0.9e-9, 20.4e-9)):
        plant = restarted(phase)
        plant.compare()
        plant.update(256, 128, 16, 0, 0, 0)
        assert plant.t_div == pytest.approx(first + 17 * T_DCO, abs=1e-15)


def test_slips_clear_and_the_out_flop_keeps_an_outside_decision():
    plant = loop.Plant(blocks(), 256, 128, 16, 0, 0, start_phase=-25e-9)   # a slipped PFD, far outside
    early, dz_out, dz_sign = plant.compare()
    assert plant.slips == -1 and dz_out
    plant.update(256, 128, 16, 0, 0, 1)
    assert plant.compare() == (True, True, False) and plant.slips == 0
