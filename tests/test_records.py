"""Isotrim long-record summary tests."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import records  # noqa: E402


def test_summary_counts_failures_of_either_kind():
    codes = np.array([16, 33, 10, 20])
    reachable = np.array([True, False, True, True])
    deviation = np.array([0.2, 0.1, 0.7, 0.4])
    tc = np.array([20.0, 5.0, 60.0, 95.0])
    result = records.summary("tt", codes, reachable, deviation, tc)
    assert result["failures"] == 2
    assert result["out_of_range"] == 1
    assert result["yield_pct"] == pytest.approx(50.0)
    assert result["dev_max"] == pytest.approx(0.7)
    assert result["tc_max"] == pytest.approx(95.0)
    assert result["tc_over_50"] == 2
    assert result["tc_over_90"] == 1


def test_summary_worst_does_not_depend_on_order():
    codes = np.full(3, 16)
    reachable = np.ones(3, dtype=bool)
    forward = records.summary("tt", codes, reachable, np.array([0.1, 0.6, 0.3]), np.array([10.0, 80.0, 30.0]))
    backward = records.summary("tt", codes, reachable, np.array([0.3, 0.6, 0.1]), np.array([30.0, 80.0, 10.0]))
    assert forward["dev_max"] == backward["dev_max"] == pytest.approx(0.6)
    assert forward["tc_max"] == backward["tc_max"] == pytest.approx(80.0)


def test_figures_need_the_model_result(tmp_path):
    (tmp_path / "command.log").write_text("model: reading\ncode = 16\nmax_error_mv = 0.25\n")
    assert records.figures(tmp_path) == {"code": 16.0, "max_error_mv": 0.25}
    (tmp_path / "command.log").write_text("code = 16\n")
    with pytest.raises(SystemExit, match="no max_error_mv"):
        records.figures(tmp_path)
    (tmp_path / "command.log").write_text("code = sixteen\nmax_error_mv = 0.25\n")
    with pytest.raises(SystemExit, match="unreadable"):
        records.figures(tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        records.figures(tmp_path / "none")
