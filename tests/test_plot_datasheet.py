import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_datasheet  # noqa: E402
from ovarc.measure import MeasurementError  # noqa: E402


def test_model_sweep_sorted_by_amplitude(tmp_path):
    sweep = tmp_path / "sweep.csv"
    sweep.write_text("amplitude_vpp,thd_dbc\n1,-70.5\n0.1,-95.25\n2,-80\n")
    level, thd = plot_datasheet.read_model_sweep(sweep)
    assert np.allclose(level, [-20, 0, 6.0206])
    assert np.array_equal(thd, [-95.25, -70.5, -80])


def test_model_sweep_not_built(tmp_path):
    assert plot_datasheet.read_model_sweep(tmp_path / "sweep.csv") is None


@pytest.mark.parametrize("text", ["amplitude_vpp,thd\n1,-70\n", "amplitude_vpp,thd_dbc\n1,low\n",
                                  "amplitude_vpp,thd_dbc\n1,nan\n", "amplitude_vpp,thd_dbc\n1\n",
                                  "amplitude_vpp,thd_dbc\n0,-70\n", "amplitude_dbfs,thd_dbc\n0,-70\n", ""])
def test_model_sweep_garbled(tmp_path, text):
    sweep = tmp_path / "sweep.csv"
    sweep.write_text(text)
    with pytest.raises(MeasurementError):
        plot_datasheet.read_model_sweep(sweep)


def test_printed_figure(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f0_khz = 99.9322\nq = 0.68806\n")
    assert plot_datasheet.printed(log, "q") == 0.68806
    with pytest.raises(MeasurementError):
        plot_datasheet.printed(log, "thd_dbc")
