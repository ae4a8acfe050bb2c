"""n+ contact tests."""
import pathlib
import re

import numpy as np
import pytest

from isotrim import contacts, transistors
from isotrim.contacts import ContactError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = CASES / "contacts_kit"
SCHEMATIC = (CASES / "contacts_schematic.spice").read_text()
EXTRACTED = (CASES / "contacts_extracted.spice").read_text()
# One head: five licons a row, three rows 0.34 um apart through 116 ohm/sq at 2.0 um.
# At 182 ohm a licon the rows give 36.4, 22.080 and 19.457 ohm from the back.
END_182_OHM = 19.457
# The contact's TC about 30 C: 1 + 2.254e-4 dT - 1.038e-6 dT^2
SCALE_27C = 1 + 2.254e-4 * -3 - 1.038e-6 * 9
SCALE_125C = 1 + 2.254e-4 * 95 - 1.038e-6 * 95 ** 2


def cards(text, unit):
    return [line for line in text.splitlines() if line.split()[:1] and unit in line.split()[0]]


def end_ohm(card, licon_ohm):
    expression = re.search(r"r=\{(\S+)/(\S+)\}", card)
    assert expression[1] in ("sw_rcn", f"{licon_ohm:g}")
    return licon_ohm / float(expression[2])


# Netlist with contacts

def test_schematic_units_gain_a_contact_at_each_end():
    text, units = contacts.with_contacts(SCHEMATIC)
    assert units == ["xr1_0", "xr1_1", "xrls0", "xrdn0"]
    assert cards(text, "xr1_0") == [
        "xr1_0 xr1_0_end_a xr1_0_end_b vssa sky130_fd_pr__res_generic_nd w=0.5 l=71.51",
        "rxr1_0_head_a va xr1_0_head_a isotrim_licon_n r={sw_rcn/9.354150}",
        "rxr1_0_spread_a xr1_0_head_a xr1_0_end_a rndiff w=0.5 l=0.1635",
        "xxr1_0_junction_a vssa xr1_0_head_a sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=5.5",
        "rxr1_0_head_b r1n1 xr1_0_head_b isotrim_licon_n r={sw_rcn/9.354150}",
        "rxr1_0_spread_b xr1_0_head_b xr1_0_end_b rndiff w=0.5 l=0.1635",
        "xxr1_0_junction_b vssa xr1_0_head_b sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=5.5",
    ]
    assert cards(text, "xrls0")[1].split()[1:3] == ["t0", "xrls0_head_a"]
    assert cards(text, "xrls0")[4].split()[1:3] == ["vt1", "xrls0_head_b"]


def test_continued_unit_is_joined():
    text, _ = contacts.with_contacts(SCHEMATIC)
    assert cards(text, "xr1_1")[0].endswith("sky130_fd_pr__res_generic_nd w=0.5 l=71.51")
    assert cards(text, "xr1_1")[1].split()[1:3] == ["r1n1", "xr1_1_head_a"]


def test_other_cells_and_devices_stay():
    text, _ = contacts.with_contacts(SCHEMATIC)
    assert "xrsense in out vssa sky130_fd_pr__res_generic_nd w=0.5 l=10" in text
    assert "xr1_2 r1n2 t0 vssa sky130_fd_pr__res_high_po w=1.41 l=6" in text
    assert text.count(contacts.MODEL_CARD) == 1
    assert len(re.findall(r"^r\S+_head_[ab] ", text, re.M)) == 8


def test_extracted_units_gain_contacts():
    text, units = contacts.with_contacts(EXTRACTED)
    assert units == ["X1", "X2", "X3", "X6"]
    assert [card.split()[:3] for card in cards(text, "X6")[1:]] == [
        ["rX6_head_a", "vt1", "X6_head_a"], ["rX6_spread_a", "X6_head_a", "X6_end_a"],
        ["xX6_junction_a", "vssa", "X6_head_a"], ["rX6_head_b", "t0", "X6_head_b"],
        ["rX6_spread_b", "X6_head_b", "X6_end_b"], ["xX6_junction_b", "vssa", "X6_head_b"],
    ]
    assert "Cw1 t0 vssa 1.60536e-15" in text


def test_project_array_units():
    netlist = (ROOT / "netlist" / "isotrim_array.spice").read_text()
    text, units = contacts.with_contacts(netlist)
    assert len(units) == netlist.count("sky130_fd_pr__res_generic_nd") >= 3
    assert len(re.findall(r"^r\S+_head_[ab] ", text, re.M)) == 2 * len(units)


@pytest.mark.parametrize("licon_ohm", [182.0, 70.0, 296.0])
def test_end_resistance_expression(licon_ohm):
    text, _ = contacts.with_contacts(SCHEMATIC, f"{licon_ohm:g}")
    card = cards(text, "xrls0")[1]
    assert end_ohm(card, licon_ohm) == pytest.approx(licon_ohm / 182.0 * END_182_OHM, rel=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("xrl1 t1 vt1", "lrl1 t1 vt1", "unknown card"),
    ("xr1p_0 vt2 vb vssa", ".include x.spice\nxr1p_0 vt2 vb vssa", "unknown card"),
    ("xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68",
     "xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5", "lacks"),
    ("xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68",
     "xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68 m=2", "no width or length"),
    ("xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68",
     "xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68u", "not a number"),
    ("xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68",
     "xrls0 t0 vt1 sky130_fd_pr__res_generic_nd w=0.5 l=76.68", "unreadable"),
    ("xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68",
     "rrls0 t0 vt1 sky130_fd_pr__res_generic_nd w=0.5 l=76.68", "unreadable"),
    ("xrls0 t0 vt1 vssa", "xrls0 t0 xr1_0_head_a vssa", "already stand"),
    (".ends isotrim_array\n", "", "no .ends"),
    (".subckt isotrim_array", ".subckt isotrim_core", "0 definitions"),
    ("* isotrim_buf", SCHEMATIC.split("* isotrim_array\n")[1], "2 definitions"),
])
def test_bad_array_fails(old, new, message):
    print(f"contacts: {message}")
    assert old in SCHEMATIC
    with pytest.raises(ContactError, match=message):
        contacts.with_contacts(SCHEMATIC.replace(old, new, 1))


def test_array_without_diffusion_fails():
    text = "\n".join(line for line in SCHEMATIC.splitlines()
                     if "res_generic_nd" not in line or "xrsense" in line)
    text = text.replace("+ w=0.5 l=71.51\n", "")
    with pytest.raises(ContactError, match="no sky130_fd_pr__res_generic_nd instance"):
        contacts.with_contacts(text)


def test_stray_continuation_fails():
    with pytest.raises(ContactError, match="follows no card"):
        contacts.logical_lines("* title\n+ w=0.5\n", "stray")


# Kit parameters

def test_kit_parameters_found():
    assert contacts.kit_parameters(KIT / "header.spice") == {
        "sw_rcn": "{182.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.9,1))",
        "tc1rcn": "2.254e-4",
        "tc2rcn": "-1.038e-6",
    }


def test_missing_kit_parameter_fails():
    with pytest.raises(ContactError, match="define no tc1rcn, tc2rcn"):
        contacts.kit_parameters(KIT / "header_no_tc.spice")


def test_missing_header_fails(tmp_path):
    with pytest.raises(ContactError, match="cannot read"):
        contacts.kit_parameters(tmp_path / "header.spice")
    (tmp_path / "header.spice").write_text(".include nokit.spice\n")
    with pytest.raises(ContactError, match="nokit.spice is missing"):
        contacts.kit_parameters(tmp_path / "header.spice")


@pytest.mark.parametrize("header", ["header.spice", "header_high.spice"])
def test_kit_licon_values(header):
    assert contacts.kit_licon_ohm(KIT / header) == {"nom": 182.0, "low": 70.0, "high": 296.0}


@pytest.mark.parametrize("value, expected", [(None, "sw_rcn"), ("70", "70"), ("296.0", "296"), ("182", "182")])
def test_licon_choice(value, expected):
    assert contacts.licon(value, KIT / "header.spice") == expected


@pytest.mark.parametrize("value, message", [("100", "none of the kit's"), ("-70", "none of the kit's"),
                                            ("low", "not a number"), ("", "not a number")])
def test_unknown_licon_fails(value, message):
    with pytest.raises(ContactError, match=message):
        contacts.licon(value, KIT / "header.spice")


# Simulated contact end

@pytest.mark.parametrize("header, licon_ohm, temp, scale", [
    ("header.spice", 182.0, 27.0, SCALE_27C),
    ("header.spice", 182.0, 125.0, SCALE_125C),
    ("header_high.spice", 296.0, 27.0, SCALE_27C),
])
def test_end_resistance_simulated(tmp_path, header, licon_ohm, temp, scale):
    ohm = contacts.end_resistance(tmp_path, KIT / header, "sw_rcn", temp)
    print(f"contacts: {ohm:.4f} ohm an end at {temp} C, sw_rcn {licon_ohm} ohm")
    assert ohm == pytest.approx(licon_ohm / 182.0 * END_182_OHM * scale, rel=2e-4)


def test_end_resistance_of_a_chosen_value(tmp_path):
    ohm = contacts.end_resistance(tmp_path, KIT / "header.spice", "70")
    assert ohm == pytest.approx(70.0 / 182.0 * END_182_OHM * SCALE_27C, rel=2e-4)


# Figures of the bench

TEMPS = np.array([-40.0, 27.0, 125.0])
STEPS = {"span_pct": 8.2, "step_min_pct": 0.26, "step_max_pct": 0.27}


def part(v0_v, vref=(1.1990, 1.2000, 1.1985)):
    vref = np.array(vref)
    return transistors.Part(code=16, vref16=1.2000, zero_tc={"v0_v": v0_v}, temps=TEMPS, vref=vref,
                            vref27=vref[1], step=3.2e-3)


@pytest.mark.parametrize("contacts_v0, plain_v0, shift_mv", [(1.1445, 1.1440, 0.5), (1.1440, 1.1445, -0.5)])
def test_v0_shift_is_contacts_less_plain(contacts_v0, plain_v0, shift_mv):
    found = contacts.figures(part(plain_v0), part(contacts_v0), STEPS, 19.44, 1.2)
    assert found["v0_shift_mv"] == pytest.approx(shift_mv, abs=1e-9)
    assert found["v0_v"] == contacts_v0 and found["v0_plain_v"] == plain_v0


def test_figures_of_the_part_with_contacts():
    found = contacts.figures(part(1.1440, (1.2, 1.2, 1.2)), part(1.1440), STEPS, 19.44, 1.2)
    # The half-step curves lie 1.6 mV off at 27 C and 1.6 * 398.15 / 300.15 mV at 125 C
    assert found["vref_dev_pct"] == pytest.approx((1.5e-3 + 1.6e-3 * 398.15 / 300.15) / 1.2 * 100, rel=1e-6)
    # Least-squares residue of the three points, by hand: -0.4708, +0.7927 and -0.3219 mV
    assert found["curvature_mv"] == pytest.approx(1.2635, rel=1e-3)
    assert found["step_mv"] == pytest.approx(3.2)
    assert [found[name] for name in STEPS] == list(STEPS.values())
    assert found["contact_ohm"] == 19.44
