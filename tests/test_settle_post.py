"""Settle bench figures from a known power-up trace."""
import shutil

import pytest

import posts
from posts import CASES, figures


def run_post(folder):
    return posts.run_post("settle_post.py", folder)


def stage(folder, trace):
    shutil.copy(CASES / "settle_dc.txt", folder / "settle_dc.dat")
    if trace:
        shutil.copy(CASES / trace, folder / "settle.dat")


def test_known_trace(tmp_path):
    stage(tmp_path, "settle_run.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)

    # Check the overshoot, the entry into the band and the idle currents
    assert result["peak_v"] == pytest.approx(2.31)
    assert result["bypass_open_us"] == pytest.approx(42.0)
    assert result["bypass_step_pct"] == pytest.approx(0.05)
    assert result["filter_offset_pct"] == pytest.approx(-0.0001 / 1.144 * 100.0, abs=1e-6)
    assert result["settle_us"] == pytest.approx(25.0 + 5.0 * 0.0088 / 0.0095 - 10.0, abs=1e-3)
    assert result["end_error_pct"] == pytest.approx(0.05)
    assert result["idd_ua"] == pytest.approx(20.0)
    assert result["startup_na"] == pytest.approx(0.001)


@pytest.mark.parametrize("trace", ["settle_run_garbled.txt", "settle_run_closed.txt", None])
def test_bad_trace_fails(tmp_path, trace):
    stage(tmp_path, trace)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "peak_v" not in figures(done.stdout)
