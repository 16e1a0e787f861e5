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
