"""sulvo/studies/spur_tables.py: a spur run's recorded DTC table read back as the spur bench builds it; missing input
raises."""

import numpy as np
import pytest

from sulvo.benches import spur
from sulvo.studies import spur_tables


def write_run(folder, tap=100e-12, lsb=1.2e-12, stage_error=(0, 5e-12, 0, 0, -3e-12), reach=12):
    coarse = np.arange(32) * tap + np.array([sum(e for k, e in enumerate(stage_error) if dc >> k & 1)
                                             for dc in range(32)])
    codes = spur.tap_codes(reach) + spur.FINE_CODES   # as the spur bench records them: taps to its reach, 2^k
    folder.mkdir(parents=True)
    np.savez(folder / "blocks.npz", dtc_codes=np.array(codes), dtc_coarse=coarse, dtc_fine=np.arange(128) * lsb,
             dtc_t0=0.4e-9, kt=6e-14, bbpd_zero=1e-12, dz_lo=-380e-12, dz_hi=390e-12, tau_dz=385e-12)


def test_table_as_recorded(tmp_path):
    write_run(tmp_path / "tt")
    table, window, kt = spur_tables.load(tmp_path / "tt")
    assert table.coarse[2] - table.coarse[0] == pytest.approx(205e-12)       # stage 1's 5 ps kept
    assert table.coarse_max == 12 and table.coarse[12] == pytest.approx(1200e-12)
    with pytest.raises(ValueError):
        table.delay(13, 0)                                                    # past the run's reach
    write_run(tmp_path / "ff", reach=15)
    assert spur_tables.load(tmp_path / "ff")[0].coarse_max == 16              # 16, a stage's tap, next to 15
    assert table.lsb == pytest.approx(1.2e-12) and table.t0 == pytest.approx(0.4e-9)
    assert window["tau_dz"] == pytest.approx(385e-12) and window["dz_lo"] < window["dz_hi"] and kt == 6e-14


def test_missing_run_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        spur_tables.load(tmp_path / "ss_cold")
