"""Array plan, netlist and layout tests."""
import collections
import pathlib
import sys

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

def test_ladder_rows_pair_up_from_the_left():
    poly = plan.ladder_row()
    nplus = plan.ladder_diffusion_row()
    assert [index for _, index in poly] == [index for _, index in nplus]
    assert poly[1] == ("ladder", 0)
    assert poly[0][0] == "dummy" and poly[-1][0] == "dummy"


def test_long_row_holds_r1_prime_once():
    indices = sorted(index for name, index in plan.long_row() if name == "r1p")
    assert indices == list(range(plan.R1_PRIME_UNITS))


# Netlist

def test_committed_netlist_is_current():
    committed = (PROJECT / "netlist" / "isotrim_array.spice").read_text()
    assert committed == array_netlist.netlist()


def test_netlist_lists_every_drawn_dummy():
    slots = [slot for row in plan.short_rows() for slot in row]
    slots += plan.diffusion_row() + plan.ladder_row() + plan.ladder_diffusion_row() + plan.long_row()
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
    assert placed["isotrim_array_ladder_diffusion_unit"] == len(plan.ladder_diffusion_row())
    assert placed[array_layout.PNP_CELL] == 3 * 3

    ports = {"vt1", "vt2", "va", "vb", "vssa"} | {f"t{k}" for k in range(plan.LADDER_UNITS)}
    labels = collections.Counter(item.text for item in top.labels)
    assert set(labels) == ports
    assert all(count == 1 for count in labels.values())
