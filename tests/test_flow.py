"""The flow bench's report readers on samples in tests/cases/flow/: known answers, and a missing or garbled report raises."""

import pytest

from sulvo import spice
from sulvo.benches import flow

CASES = spice.ROOT / "tests/cases/flow"


def sample(name):
    return flow.read_text(CASES / name)


def test_worst_slacks_keep_setup_and_hold_apart():
    assert flow.worst_slacks(sample("slack.rpt")) == (-1.2345, 0.0871)


@pytest.mark.parametrize("text", ["", "worst slack max -1.2\n", "worst slack max -1.2\nworst slack min nan\n",
                                  "worst slack max 1\nworst slack max 2\nworst slack min 0\n",
                                  "worst slack max 1\nworst slack min 0\nError: no paths\n"])
def test_worst_slacks_refuse_a_short_or_garbled_report(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_check_setup_allows_only_the_asynchronous_reset():
    flow.check_setup_clean(sample("check.rpt"))
    flow.check_setup_clean("")
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean("Warning: There is 1 input port missing set_input_delay.\n  early\n")
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean(sample("check.rpt") + "Warning: There are 3 unconstrained endpoints.\n")


def test_drc_count_counts_violation_entries():
    assert flow.drc_count(sample("route_drc.rpt")) == 2
    assert flow.drc_count("") == 0
    with pytest.raises(flow.FlowError):
        flow.drc_count("something the router did not write\n")


def test_antenna_count_takes_the_last_check():
    assert flow.antenna_count(sample("route.log")) == 3
    with pytest.raises(flow.FlowError):
        flow.antenna_count("[INFO DRT-0198] Complete detail routing.\n")


def test_total_power_is_the_total_row_in_watts():
    assert flow.total_power_w(sample("power.rpt")) == pytest.approx(2.908778e-01, rel=1e-9)
    with pytest.raises(flow.FlowError):
        flow.total_power_w(sample("power.rpt").replace("Total  ", "Sum    "))
    with pytest.raises(flow.FlowError):   # a total that is not internal + switching + leakage
        flow.total_power_w(sample("power.rpt").replace("2.908778e-01 100.0%", "5.817556e-01 100.0%"))


def test_cell_report():
    cells = flow.key_values(sample("cells.rpt"), ("cells", "cell_area_um2", "core_area_um2", "unrouted_nets"))
    assert cells == {"cells": 16234, "cell_area_um2": 140612.358, "core_area_um2": 312481.0, "unrouted_nets": 0}
    with pytest.raises(flow.FlowError):
        flow.key_values("cells 10\n", ("cells", "core_area_um2"))
    with pytest.raises(flow.FlowError):
        flow.key_values(sample("cells.rpt") + "cells 12\n", ("cells", "cell_area_um2", "core_area_um2", "unrouted_nets"))


def test_a_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


def test_annotated_share_counts_vcd_pins_of_all():
    assert flow.annotated_share(sample("activity.rpt")) == (61234, 61234 + 4210 + 312 + 1244)
    with pytest.raises(flow.FlowError):   # no VCD count
        flow.annotated_share("unannotated 12\n")
    with pytest.raises(flow.FlowError):   # a line that is not 'origin count'
        flow.annotated_share(sample("activity.rpt") + "Error: no vcd\n")
    with pytest.raises(flow.FlowError):
        flow.annotated_share(sample("activity.rpt") + "vcd 3\n")


def rows(locked, error=None):
    error = error or [0] * len(locked)
    return [{"coarse": 200, "fine": 128, "locked": lk, "error": e} for lk, e in zip(locked, error)]


def test_tracking_check_gives_the_lasting_lock_and_refuses_a_difference():
    run = rows([0, 1, 0, 0, 1, 1, 1, 1])
    assert flow.tracking_check(run, rows([0, 1, 0, 0, 1, 1, 1, 1]), 4) == 4
    assert flow.tracking_check(run, run, 2) == 4
    with pytest.raises(flow.FlowError):   # unlocked in the window
        flow.tracking_check(run, run, 5)
    with pytest.raises(flow.FlowError):   # an error flag in the window
        flow.tracking_check(rows([1, 1, 1], [0, 0, 1]), rows([1, 1, 1], [0, 0, 1]), 2)
    other = [dict(r) for r in run]
    other[2]["fine"] = 129
    with pytest.raises(flow.FlowError):   # the netlist differs from the RTL on one cycle
        flow.tracking_check(run, other, 4)
    with pytest.raises(flow.FlowError):   # one run cut short
        flow.tracking_check(run, run[:-1], 4)
    with pytest.raises(flow.FlowError):
        flow.tracking_check([], [], 0)


def test_stage_times_read_wall_and_cpu(tmp_path):
    for name in ("2_1_floorplan.log", "5_2_route.log"):
        (tmp_path / name).write_text(sample(name))
    assert flow.stage_times(tmp_path) == [("2_1_floorplan", pytest.approx(4.51), pytest.approx(4.11)),
                                          ("5_2_route", pytest.approx(3723.5), pytest.approx(13600.0))]
    (tmp_path / "3_1_place_gp.log").write_text("[INFO GPL-0001] placement\n")   # a log without its time line
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path / "none")
