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


RC = """v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 20n
.control
run
meas tran t_half when v(out)=0.5 rise=1
.endc"""


def test_run_logs_its_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    log = spice.run("rc", RC, measures=["t_half"])
    # RC = 1 ns: the 50 % point is 0.69 ns after the 1 ns edge
    assert abs(spice.measure(log, "t_half") - 1.7e-9) < 0.05e-9
    saved = (tmp_path / "rc.log").read_text()
    assert float(saved.split("ngspice CPU time:")[1].split()[0]) >= 0


def test_run_that_overruns_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SimError, match="not finished"):
        spice.run("rc_long", RC.replace(".tran 10p 20n", ".tran 1f 1"), minutes=0.02)


def test_template_fills_fields_and_rejects_mismatch(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    (tmp_path / "bench.sp").write_text("* a bench deck\nvdd vdd 0 {vdd}  $ supply\n.tran @step@ @stop@\n.end\n")
    assert spice.template("bench", step="1p", stop="2n") == "vdd vdd 0 {vdd}  $ supply\n.tran 1p 2n"
    with pytest.raises(spice.SimError, match="without values"):
        spice.template("bench", step="1p")
    with pytest.raises(spice.SimError, match="values without fields"):
        spice.template("bench", step="1p", stop="2n", extra=1)
    (tmp_path / "open.sp").write_text("* no end\n.tran @step@ 1n\n")
    with pytest.raises(spice.SimError, match="closes with .end"):
        spice.template("open", step="1p")
    with pytest.raises(spice.SimError, match="no deck"):
        spice.template("missing")
