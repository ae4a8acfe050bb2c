"""Isotrim long-record tests."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import records  # noqa: E402
from isotrim import model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# Yield and summary

def test_yield_counts_parts_inside_and_reachable():
    deviation = np.array([0.2, 0.1, 0.7, 0.4, 0.5])
    reachable = np.array([True, False, True, True, True])
    # the part at exactly the limit holds it; the unreachable one fails whatever its curve
    assert records.yield_pct(deviation, reachable) == pytest.approx(60.0)
    assert records.yield_pct(deviation, np.ones(5, dtype=bool), limit_pct=0.25) == pytest.approx(40.0)


@pytest.mark.parametrize("deviation, reachable", [([], []), ([0.1, np.nan], [True, True]),
                                                  ([0.1, 0.2], [True]), ([0.1, 0.2], [1, 1]),
                                                  (["x", 0.2], [True, True])])
def test_yield_rejects_garbled_input(deviation, reachable):
    with pytest.raises(records.RecordError):
        records.yield_pct(deviation, np.asarray(reachable))


def test_summary_counts_failures_of_either_kind():
    codes = np.array([16, 33, 10, 20])
    reachable = np.array([True, False, True, True])
    deviation = np.array([0.2, 0.1, 0.7, 0.4])
    tc = np.array([20.0, 5.0, 60.0, 95.0])
    result = records.summary("tt", codes, reachable, deviation, tc)
    print(result)
    assert result["failures"] == 2
    assert result["out_of_range"] == 1
    assert result["yield_pct"] == pytest.approx(50.0)
    assert result["dev_max"] == pytest.approx(0.7)
    assert result["tc_max"] == pytest.approx(95.0)
    assert result["tc_over_50"] == 2
    assert result["tc_over_90"] == 1
    assert (result["code_min"], result["code_max"]) == (10, 20)


def test_summary_worst_does_not_depend_on_order():
    codes = np.full(3, 16)
    reachable = np.ones(3, dtype=bool)
    forward = records.summary("tt", codes, reachable, np.array([0.1, 0.6, 0.3]), np.array([10.0, 80.0, 30.0]))
    backward = records.summary("tt", codes, reachable, np.array([0.3, 0.6, 0.1]), np.array([30.0, 80.0, 10.0]))
    assert forward["dev_max"] == backward["dev_max"] == pytest.approx(0.6)
    assert forward["tc_max"] == backward["tc_max"] == pytest.approx(80.0)


def test_summary_with_no_reachable_part_fails():
    with pytest.raises(records.RecordError, match="no part"):
        records.summary("tt", np.full(2, 16), np.zeros(2, dtype=bool), np.ones(2), np.ones(2))


# Percentile

def test_percentile_known_answers():
    values = np.arange(101, dtype=float)
    assert records.percentile(values, 99) == pytest.approx(99.0)
    assert records.percentile(values[::-1], 99) == pytest.approx(99.0)
    assert records.percentile(values * 2, 50) == pytest.approx(100.0)
    # interpolated between the two largest of five
    assert records.percentile([0.1, 0.5, 0.2, 0.4, 0.3], 90) == pytest.approx(0.46)


@pytest.mark.parametrize("values, share", [([], 99), ([1.0, np.inf], 99), ([[1.0, 2.0]], 99), ("garbled", 99),
                                           ([1.0, 2.0], 101), ([1.0, 2.0], -1)])
def test_percentile_rejects_garbled_input(values, share):
    with pytest.raises(records.RecordError):
        records.percentile(values, share)


# Binomial interval

def test_clopper_pearson_known_answers():
    # none of 30: the upper bound solves (1 - p)^30 = 0.025
    lower, upper = records.clopper_pearson(0, 30)
    assert lower == 0.0
    assert upper == pytest.approx(1 - 0.025 ** (1 / 30), abs=1e-9)
    assert upper == pytest.approx(0.1157, abs=1e-4)

    # three of 30, the published table's 2.11 to 26.53%
    lower, upper = records.clopper_pearson(3, 30)
    print(f"3 of 30: {lower * 100:.2f} to {upper * 100:.2f}%")
    assert lower == pytest.approx(0.02112, abs=5e-5)
    assert upper == pytest.approx(0.26528, abs=5e-5)

    # all of them mirror none of them
    lower, upper = records.clopper_pearson(30, 30)
    assert lower == pytest.approx(0.025 ** (1 / 30), abs=1e-9) and upper == 1.0


def test_clopper_pearson_bounds_hold_their_tails():
    lower, upper = records.clopper_pearson(7, 40)
    tail = lambda count, probability, upper_tail: records._binomial_tail(count, 40, probability, upper_tail)  # noqa: E731
    assert tail(7, lower, True) == pytest.approx(0.025, abs=1e-9)
    assert tail(7, upper, False) == pytest.approx(0.025, abs=1e-9)
    # the two sides swap when the count does
    swapped = records.clopper_pearson(33, 40)
    assert swapped == pytest.approx((1 - upper, 1 - lower), abs=1e-9)


@pytest.mark.parametrize("count, total", [(-1, 30), (31, 30), (3, 0), (1.5, 30), ("3", 30), (True, 30)])
def test_clopper_pearson_rejects_garbled_counts(count, total):
    with pytest.raises(records.RecordError):
        records.clopper_pearson(count, total)


# Picking the worst

def test_largest_and_smallest_in_either_order():
    assert records.largest({"tt": 0.2, "ss_hot": 0.4}) == ("ss_hot", 0.4)
    assert records.largest({"ss_hot": 0.4, "tt": 0.2}) == ("ss_hot", 0.4)
    assert records.smallest({"tt": 99.9, "ff_cold": 98.1}) == ("ff_cold", 98.1)
    assert records.smallest({"ff_cold": 98.1, "tt": 99.9}) == ("ff_cold", 98.1)
    assert records.largest({"a": -3.0, "b": -1.0}) == ("b", -1.0)


@pytest.mark.parametrize("figures", [{}, {"tt": float("nan")}, {"tt": "high"}])
def test_largest_rejects_garbled_input(figures):
    with pytest.raises(records.RecordError):
        records.largest(figures)


# Bench logs

def test_figures_read_a_trim_bench_log(tmp_path):
    (tmp_path / "command.log").write_text((CASES / "trim_bench_log.txt").read_text())
    values = records.figures(tmp_path, ["vref_dev_actual_pct"])
    assert values["vref_dev_actual_pct"] == pytest.approx(0.05344)
    assert values["vref_dev_pct"] == pytest.approx(0.19029)
    assert values["code"] == 16


def test_figures_need_their_result(tmp_path):
    (tmp_path / "command.log").write_text("model: reading\ncode = 16\nmax_error_mv = 0.25\n")
    assert records.figures(tmp_path, ["max_error_mv"]) == {"code": 16.0, "max_error_mv": 0.25}
    with pytest.raises(records.RecordError, match="no vref_dev_actual_pct"):
        records.figures(tmp_path, ["vref_dev_actual_pct"])
    (tmp_path / "command.log").write_text("code = sixteen\nmax_error_mv = 0.25\n")
    with pytest.raises(records.RecordError, match="unreadable"):
        records.figures(tmp_path, ["max_error_mv"])
    (tmp_path / "command.log").write_text("max_error_mv = nan\n")
    with pytest.raises(records.RecordError, match="not finite"):
        records.figures(tmp_path, ["max_error_mv"])
    with pytest.raises(records.RecordError, match="missing"):
        records.figures(tmp_path / "none", ["max_error_mv"])


def test_sample_runs_must_all_be_there(tmp_path):
    for index in (1, 2):
        (tmp_path / f"tt_sample_{index}").mkdir()
    assert [run.name for run in records.sample_runs(tmp_path, 2)] == ["tt_sample_1", "tt_sample_2"]
    with pytest.raises(records.RecordError, match="tt_sample_3"):
        records.sample_runs(tmp_path, 3)


# Drawn parts

def spreads(**changes):
    values = {f"pnp_{term}": 0.0 for term in model.PNP_TERMS}
    values.update({f"{kind}_{part}": 0.0 for kind in ("core", "ladder", "divider", "degeneration")
                   for part in ("head", "body")})
    values.update(diffusion_body=0.0, shunt_body=0.0)
    values.update(changes)
    return values


COUNTS = {"r2": 20, "r1": 9, "diffusion": 2, "ladder": 1, "shunt": 3, "top": 2, "bottom": 41}
SIGMAS = {"vos_ea": 0.0, "vos_buf": 0.0, "mirror_vth": 0.0}
PNP = model.Pnp([27.0], [1e-6, 2e-6], np.zeros((1, 2)), np.zeros((1, 2)),
                {term: np.zeros((1, 2)) for term in model.PNP_TERMS}, {"is": 1e-17, "xti": 5.0, "bf": 17.0, "ise": 1e-15})


def test_draws_spread_as_their_unit_counts():
    draws = records.Draws(spreads(core_body=0.01, degeneration_body=0.01), SIGMAS, COUNTS, [2, 2, 2, 2],
                          (0.0, 50e3), 20000, np.random.default_rng(3))
    part, offsets = draws.part(PNP, {"resistors", "mirror"})
    # R2's body sum over 20 units spreads as sqrt(20) units
    assert np.std(part.r2[:, 1]) == pytest.approx(0.01 * math.sqrt(20), rel=0.03)
    assert np.std(part.r1[:, 1]) == pytest.approx(0.01 * math.sqrt(9), rel=0.03)
    assert np.all(part.diffusion == 1.0) and part.diffusion.shape == (20000, 2)
    # the kit gives n+ no mismatch, so the shunt's three units sum to 3 in every part
    assert np.all(part.shunt == 3.0) and part.shunt.shape == (20000,) and part.shunt_units == 3
    assert part.ladder.shape == (20000, model.LADDER_UNITS, 2)
    # two-unit legs: each ratio spreads as 0.01 / sqrt(2), MP1's mean of three less MP2
    expected = 0.01 / math.sqrt(2) * math.sqrt(1 / 3 + 1)
    assert np.std(offsets["mirror_resistors"]) == pytest.approx(expected, rel=0.03)


def test_draws_keep_only_the_named_terms():
    draws = records.Draws(spreads(pnp_is=0.01, pnp_bf=0.05, pnp_ise=0.05, divider_body=0.01), dict(SIGMAS, vos_ea=1e-3), COUNTS,
                          [2, 2, 2, 2], (0.0, 50e3), 100, np.random.default_rng(5))
    part, offsets = draws.part(PNP, {"pnp_bf"})
    assert np.all(part.q1["is"] == 0) and np.any(part.q1["bf"] != 0) and np.all(part.q2[3]["is"] == 0)
    assert np.any(part.q2[3]["ise"] != 0)
    assert np.all(part.top == [2.0, 2.0]) and np.all(offsets["vos_ea"] == 0)
    part, offsets = draws.part(PNP, {"divider", "vos_ea"})
    assert np.any(part.top != 2.0) and np.all(part.q2[0]["bf"] == 0) and np.any(offsets["vos_ea"] != 0)
    # the same parts come back, term by term
    again, _ = draws.part(PNP, set(records.TERMS))
    assert np.array_equal(again.top, part.top)


def test_shunt_draw_follows_its_spread_and_count():
    draws = records.Draws(spreads(shunt_body=0.01), SIGMAS, COUNTS, [2, 2, 2, 2], (0.0, 50e3), 20000,
                          np.random.default_rng(9))
    part, _ = draws.part(PNP, {"resistors"})
    # three units spread as sqrt(3) units about their count
    assert np.mean(part.shunt) == pytest.approx(3.0, abs=1e-3)
    assert np.std(part.shunt) == pytest.approx(0.01 * math.sqrt(3), rel=0.03)
    alone, _ = draws.part(PNP, {"divider"})
    assert np.all(alone.shunt == 3.0)


def test_correlation_text_tells_independent_from_related():
    assert "independent in simulation" in records.correlation_text(0.12)
    assert "independent in simulation" in records.correlation_text(-0.12)
    assert "related beyond" in records.correlation_text(0.5)
    assert "related beyond" in records.correlation_text(-0.5)
