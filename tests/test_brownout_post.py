"""Brown-out bench figures from a known dip and return."""
import shutil

import pytest

import posts
from posts import CASES, figures

NAMES = ["recovery_us", "bypass_closed_us", "kick_v", "peak_v", "end_error_pct"]

# Crossings of the known trace: the supply returns through 3.0 V between 2.64 V at 200 us
# and 3.3 V at 202 us
RETURNED_US = 200.0 + 2.0 * 0.36 / 0.66


def run_post(folder):
    return posts.run_post("brownout_post.py", folder)


def stage(folder, trace, dc="brownout_dc.txt"):
    if dc:
        shutil.copy(CASES / dc, folder / "brownout_dc.dat")
    if trace:
        shutil.copy(CASES / trace, folder / "brownout.dat")


def test_known_trace(tmp_path):
    stage(tmp_path, "brownout_run.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert sorted(result) == sorted(NAMES)

    # Check the timings against the return through 3.0 V
    assert result["recovery_us"] == pytest.approx(220.0 + 10.0 * 0.0088 / 0.01 - RETURNED_US, abs=1e-3)
    assert result["bypass_closed_us"] == pytest.approx(255.0 - RETURNED_US, abs=1e-3)

    # Check the peaks of the restart, the overshoot coming before the return through 3.0 V
    assert result["kick_v"] == pytest.approx(1.8)
    assert result["peak_v"] == pytest.approx(1.25)

    # Check the end error, 0.6 mV below the DC solution and printed unsigned
    assert result["end_error_pct"] == pytest.approx(0.05, abs=1e-5)


@pytest.mark.parametrize(
    "trace, dc, cause",
    [
        ("brownout_run_garbled.txt", "brownout_dc.txt", "brownout.dat:14"),
        ("brownout_run.txt", "brownout_dc_garbled.txt", "brownout_dc.dat:1"),
        (None, "brownout_dc.txt", "brownout.dat"),
        ("brownout_run.txt", None, "brownout_dc.dat"),
        ("brownout_run_closed.txt", "brownout_dc.txt", "ends above its level"),
        ("brownout_run_unsettled.txt", "brownout_dc.txt", "does not settle"),
    ],
)
def test_bad_trace_fails(tmp_path, trace, dc, cause):
    stage(tmp_path, trace, dc)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert cause in done.stderr
    assert not set(NAMES) & set(figures(done.stdout))
