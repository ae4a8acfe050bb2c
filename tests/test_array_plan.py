"""Array plan, netlist and layout tests."""
import collections
import pathlib
import sys

import pytest

PROJECT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "tools"))

import array_layout  # noqa: E402
import array_netlist  # noqa: E402
import array_plan as plan  # noqa: E402


def centroid(rows, kind):
    places = [(row, column) for row, slots in enumerate(rows)
              for column, (name, _) in enumerate(slots) if name == kind]
    return tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))


# Short rows

def test_r1_and_r2_share_the_centroid():
    rows = plan.short_rows()
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    assert centroid(rows, "r1") == centre
    assert centroid(rows, "r2") == centre


def test_short_rows_hold_each_unit_once_with_dummies_at_the_ends():
    rows = plan.short_rows()
    r1 = sorted(index for slots in rows for name, index in slots if name == "r1")
    r2 = sorted(index for slots in rows for name, index in slots if name == "r2")
    assert r1 == list(range(plan.DIFFUSION_UNITS, plan.R1_BASE_UNITS))
    assert r2 == list(range(plan.R2_UNITS))
    for slots in rows:
        assert slots[0][0] == "dummy" and slots[-1][0] == "dummy"


def test_r1_rows_have_odd_counts():
    assert sum(plan.r1_row_counts()) == plan.R1_POLY_UNITS
    assert all(count % 2 for count in plan.r1_row_counts())


# Ladder and long row

def test_ladder_row_climbs_from_t0_at_the_left():
    poly = plan.ladder_row()
    assert poly[1] == ("ladder", 0)
    assert [index for name, index in poly if name == "ladder"] == list(range(plan.LADDER_UNITS))
    assert poly[0][0] == "dummy" and poly[-1][0] == "dummy"


def test_shunt_runs_from_t0_to_vt1_between_dummy_rows():
    rows = plan.shunt_rows()
    assert [name for name, _ in rows[0] + rows[2]] == ["dummy"] * 2 * plan.SHUNT_UNITS
    units = [index for _, index in rows[1]]
    assert units == list(range(plan.SHUNT_UNITS))
    assert plan.shunt_net(0) == "t0"
    assert plan.shunt_top_net(plan.SHUNT_UNITS - 1) == "vt1"


# Contacts

def test_head_with_one_row_is_its_licons_in_parallel(monkeypatch):
    monkeypatch.setattr(plan, "HEAD_ROWS", 1)
    assert plan.head_resistance(182.0) == pytest.approx(182.0 / plan.HEAD_COLUMNS, rel=1e-12)


def test_rows_behind_the_first_count_through_the_sheet():
    # Three rows of five at 182 ohm with 19.72 ohm of sheet between rows, solved by hand
    assert plan.head_resistance(182.0) == pytest.approx(19.457, abs=0.01)
    assert 1 < plan.effective_contacts() < plan.HEAD_COLUMNS * plan.HEAD_ROWS


def test_head_resistance_rises_with_the_licon_resistance():
    assert plan.head_resistance(70.0) < plan.head_resistance(182.0) < plan.head_resistance(296.0)


@pytest.mark.parametrize("licon", [0.0, -182.0, float("nan")])
def test_head_resistance_refuses_a_licon_that_is_not_positive(licon):
    with pytest.raises(plan.PlanError):
        plan.head_resistance(licon)


def test_long_row_holds_r1_prime_once():
    indices = sorted(index for name, index in plan.long_row() if name == "r1p")
    assert indices == list(range(plan.R1_PRIME_UNITS))


# Netlist

def test_committed_netlist_is_current():
    committed = (PROJECT / "netlist" / "isotrim_array.spice").read_text()
    assert committed == array_netlist.netlist()


def test_netlist_lists_every_drawn_dummy():
    slots = [slot for row in plan.short_rows() for slot in row]
    slots += plan.diffusion_row() + plan.ladder_row() + sum(plan.shunt_rows(), []) + plan.long_row()
    drawn = sum(name == "dummy" for name, _ in slots)
    listed = sum(line.startswith("xrd") for line in array_netlist.netlist().splitlines())
    assert listed == drawn


# Layout

def test_layout_places_every_slot_and_labels_every_port():
    top, _ = array_layout.layout()
    placed = collections.Counter(reference.cell.name for reference in top.references)
    print(f"placed: {dict(placed)}")
    assert placed["isotrim_array_unit"] == sum(len(row) for row in plan.short_rows())
    assert placed["isotrim_array_long_unit"] == len(plan.long_row())
    assert placed["isotrim_array_diffusion_unit"] == len(plan.diffusion_row())
    assert placed["isotrim_array_ladder_unit"] == len(plan.ladder_row())
    assert placed["isotrim_array_shunt_unit"] == sum(len(row) for row in plan.shunt_rows())
    assert placed[array_layout.PNP_CELL] == 3 * 3

    ports = {"vt1", "vt2", "va", "vb", "vssa"} | {f"t{k}" for k in range(plan.LADDER_UNITS)}
    labels = collections.Counter(item.text for item in top.labels)
    assert set(labels) == ports
    assert all(count == 1 for count in labels.values())
