"""Head spreading tests."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import head_spreading  # noqa: E402


def test_a_strip_without_a_step_adds_nothing():
    assert head_spreading.step_squares(0.5, 0.5, 0.05) == pytest.approx(0.0, abs=1e-9)


def test_a_step_of_two_adds_about_an_eighth_of_a_square():
    # The finer grids of the same step read 0.129 squares
    assert head_spreading.step_squares(0.5, 1.0, 0.05) == pytest.approx(0.135, abs=0.01)


def test_the_head_step_adds_a_third_of_a_square():
    # The plan's 0.327 squares come from the same step on a 0.0125 um grid
    assert head_spreading.step_squares(0.5, 2.0, 0.05) == pytest.approx(0.337, abs=0.01)


def test_the_spreading_depends_on_the_ratio_alone():
    assert head_spreading.step_squares(1.0, 2.0, 0.1) == pytest.approx(head_spreading.step_squares(0.5, 1.0, 0.05),
                                                                         rel=1e-6)


@pytest.mark.parametrize("narrow, wide, cell", [(2.0, 0.5, 0.05), (0.5, 2.0, 0.0), (0.5, 2.03, 0.05),
                                                (0.5, 1.05, 0.05)])
def test_bad_geometry_fails(narrow, wide, cell):
    with pytest.raises(ValueError):
        head_spreading.step_squares(narrow, wide, cell)
