"""The ngspice log checks: a recovered operating point passes, a failed one or a failed measure does not."""

import pytest

from sulvo import spice

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xload2.filt
Note: Source stepping completed
No. of Data Rows : 50158
"""
FAILED_OP = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""


def test_recovered_operating_point_passes():
    spice.check_log(RECOVERED, 0, "deck")


@pytest.mark.parametrize("log,code", [(FAILED_OP, 0), (RECOVERED, 1), ("tdelay = failed\n", 0),
                                      ("doAnalyses: TRAN:  Timestep too small\n", 0)])
def test_failed_runs_raise(log, code):
    with pytest.raises(spice.SimError):
        spice.check_log(log, code, "deck")


def test_figure_refuses_a_missing_value():
    with pytest.raises(spice.SimError):
        spice.figure("f_mhz", float("nan"))
    with pytest.raises(spice.SimError):
        spice.figure("f_mhz", None)
