"""Isotrim error model tests."""
import math
import pathlib

import numpy as np
import pytest

from isotrim import blocks, model, netlist

CASES = pathlib.Path(__file__).parent / "cases"
TEMPS = np.array([-40.0, 27.0, 125.0])
CURRENTS = np.geomspace(0.05e-6, 20e-6, 400)
SATURATION = 1e-18
UNIT_OHM = 1000.0
NOMINAL = {"is": SATURATION, "xti": 1.1, "bf": 20.0, "ise": 1e-16}


def ideal_pnp():
    """An ideal pair: VBE = VT ln(I / IS), the Q2 group eight times the area."""
    thermal = model.thermal_voltage(TEMPS)[:, None]
    vbe1 = thermal * np.log(CURRENTS / SATURATION)
    vbe2 = thermal * np.log(CURRENTS / (model.Q2_UNITS * SATURATION))
    sensitivity = {term: np.zeros_like(vbe1) for term in model.PNP_TERMS}
    sensitivity["is"] = -thermal * np.ones_like(vbe1)
    return model.Pnp(TEMPS, CURRENTS, vbe1, vbe2, sensitivity, NOMINAL)


def unit(ohm=UNIT_OHM):
    # a small head keeps both parts positive
    return model.Unit(np.full(TEMPS.size, 1.0), np.full(TEMPS.size, ohm - 1.0))


def core():
    return model.Core(ideal_pnp(), unit(), unit(), unit())


def part(pnp, q1=None, q2=None):
    result = model.nominal_part(pnp, r2_units=25, r1_units=165)
    if q1 is not None:
        result.q1 = pnp.draws(q1)
    if q2 is not None:
        result.q2 = [pnp.draws(values) for values in q2]
    return result


def solve(code=16, vos_ea=0.0, mirror_error=0.0, vos_buf=0.0, leak=None, q1=None, q2=None, temp=27.0):
    equations = core()
    leak = np.zeros(model.TAPS) if leak is None else leak
    return equations.solve(equations.pnp.index(temp), code, part(equations.pnp, q1, q2), vos_ea, mirror_error,
                           vos_buf, leak)


def ptat_current(extra_log=0.0, vos=0.0, temp=27.0):
    thermal = float(model.thermal_voltage(temp))
    return (thermal * (math.log(8.0) + extra_log) - vos) / (25 * UNIT_OHM)


def test_ideal_pair_gives_vt_ln_8():
    point = solve()
    assert point["vb"] - point["vbe2"] == pytest.approx(point["i2"] * 25 * UNIT_OHM, rel=1e-9)
    assert point["va"] - point["vbe2"] == pytest.approx(float(model.thermal_voltage(27.0)) * math.log(8.0),
                                                        rel=1e-7)
    assert point["i2"] == pytest.approx(ptat_current(), rel=1e-7)


def test_current_is_ptat_over_temperature():
    for temp in TEMPS:
        assert solve(temp=temp)["i2"] == pytest.approx(ptat_current(temp=temp), rel=1e-7)


def test_tap_and_output_follow_the_code():
    point = solve(code=10)
    vtap = point["va"] + point["i1"] * (165 + 10) * UNIT_OHM
    assert point["vtap"] == pytest.approx(vtap, rel=1e-9)
    assert point["vref"] == pytest.approx(1.005 * vtap, rel=1e-9)
    assert point["vt1"] == pytest.approx(point["va"] + point["i1"] * (165 + 31) * UNIT_OHM, rel=1e-9)
    assert point["taps"][10] == pytest.approx(vtap, rel=1e-12)


def test_amplifier_offset_lowers_the_current():
    assert solve(vos_ea=1e-3)["i2"] == pytest.approx(ptat_current(vos=1e-3), rel=1e-7)
    assert solve(vos_ea=-1e-3)["i2"] == pytest.approx(ptat_current(vos=-1e-3), rel=1e-7)


def test_mirror_error_sets_the_current_ratio():
    point = solve(mirror_error=0.01)
    assert point["i1"] == pytest.approx(1.01 * point["i2"], rel=1e-12)
    assert point["i2"] == pytest.approx(ptat_current(extra_log=math.log(1.01)), rel=1e-7)


def test_buffer_offset_is_scaled_by_the_gain():
    plain, offset = solve(), solve(vos_buf=1e-3)
    assert offset["vref"] - plain["vref"] == pytest.approx(1.005e-3, rel=1e-9)


def test_q1_saturation_current_draw():
    point = solve(q1=dict(NOMINAL, **{"is": 1.02 * SATURATION}))
    assert point["i2"] == pytest.approx(ptat_current(extra_log=-math.log(1.02)), rel=1e-6)


def test_one_q2_unit_counts_an_eighth():
    units = [dict(NOMINAL) for _ in range(model.Q2_UNITS)]
    units[3]["is"] = 1.08 * SATURATION
    point = solve(q2=units)
    assert point["i2"] == pytest.approx(ptat_current(extra_log=math.log(1.08) / 8), rel=1e-6)


def test_leakage_leaves_the_ladder_above_q1():
    leak = np.zeros(model.TAPS)
    leak[0] = 10e-9
    point = solve(code=5, leak=leak)
    current_q1 = point["i1"] - 10e-9
    # every segment above tap 0 carries the leak as well
    expected = point["va"] + current_q1 * 165 * UNIT_OHM + point["i1"] * 5 * UNIT_OHM
    assert point["vtap"] == pytest.approx(expected, rel=1e-9)


def test_largest_error_either_sign():
    transistors = np.array([1.200, 1.201, 1.202])
    assert model.max_error_mv(transistors + [0, 1e-3, -2e-3], transistors) == pytest.approx(2.0)
    assert model.max_error_mv(transistors + [0, -1e-3, 2e-3], transistors) == pytest.approx(2.0)
    assert model.max_error_mv(transistors, transistors + [3e-3, 0, 0]) == pytest.approx(3.0)


def test_mirror_draw_scales_with_gm_over_id():
    equations = core()
    loop = model.Loop(TEMPS, np.zeros(3), np.zeros(3), np.zeros(3), np.zeros((3, model.TAPS)),
                      mirror_scale=[1.3, 1.0, 0.75])
    curve = equations.curve(16, part(equations.pnp), loop, offsets={"mirror_error": 0.01})
    assert curve["i1"] / curve["i2"] == pytest.approx([1.013, 1.01, 1.0075], rel=1e-12)


def test_garbled_tables_fail():
    pnp = ideal_pnp()
    broken = pnp.vbe1.copy()
    broken[1, 7] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.Pnp(TEMPS, CURRENTS, broken, pnp.vbe2, pnp.sensitivity, NOMINAL)
    with pytest.raises(model.ModelError, match="shape"):
        model.Pnp(TEMPS, CURRENTS, pnp.vbe1[:, :-1], pnp.vbe2, pnp.sensitivity, NOMINAL)
    with pytest.raises(model.ModelError, match="not numeric"):
        model.Unit(["1.0", "x", "2"], [1, 2, 3])


def test_missing_parameters_fail():
    pnp = ideal_pnp()
    sensitivity = dict(pnp.sensitivity)
    del sensitivity["xti"]
    with pytest.raises(model.ModelError, match="xti"):
        model.Pnp(TEMPS, CURRENTS, pnp.vbe1, pnp.vbe2, sensitivity, NOMINAL)
    with pytest.raises(model.ModelError, match="lacks bf"):
        pnp.draws({"is": SATURATION, "xti": 1.1, "ise": 1e-16})
    with pytest.raises(model.ModelError, match="not positive"):
        pnp.draws(dict(NOMINAL, bf=-3.0))


def test_out_of_range_inputs_fail():
    with pytest.raises(model.ModelError, match="code"):
        solve(code=32)
    with pytest.raises(model.ModelError, match="no row"):
        solve(temp=30.0)
    with pytest.raises(model.ModelError, match="taps"):
        solve(leak=np.zeros(model.TAPS - 1))
    with pytest.raises(model.ModelError, match="segments|ladder"):
        model.Part({}, [{}] * 8, np.ones(2), np.ones(2), np.ones((30, 2)), np.ones(2), np.ones(2))


def test_showmod_listing_reads_each_unit():
    found = blocks.showmod((CASES / "showmod_pnp.txt").read_text(), ["is", "xti", "bf", "ise"])
    assert found["xq1"] == {"is": 1.41475e-18, "xti": 1.07674, "bf": 18.0277, "ise": 8.76366e-17}
    assert found["xq22"]["xti"] == 1.10493


def test_showmod_cut_or_garbled_fails():
    with pytest.raises(blocks.BlockError, match="cut"):
        blocks.showmod((CASES / "showmod_cut.txt").read_text(), ["is", "xti", "bf", "ise"])
    with pytest.raises(blocks.BlockError, match="not numeric"):
        blocks.showmod((CASES / "showmod_garbled.txt").read_text(), ["is", "xti", "bf", "ise"])
    with pytest.raises(blocks.BlockError, match="no showmod"):
        blocks.showmod("", ["is"])
    with pytest.raises(blocks.BlockError, match="gave no"):
        blocks.showmod((CASES / "showmod_pnp.txt").read_text(), ["is", "vaf"])


def test_printed_values_and_missing_names():
    log = "@r.x1.rbody[resistance] = 7.504777e+02\nv(a) = 9.7e-04\nnoise line\n"
    assert blocks.printed(log, ["@r.x1.rbody[resistance]"]) == {"@r.x1.rbody[resistance]": 750.4777}
    with pytest.raises(blocks.BlockError, match="no value"):
        blocks.printed(log, ["@r.x2.rbody[resistance]"])


def test_table_of_wrong_size_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("1 2\n3 4\n")
    assert blocks.table(path, 2, 2).tolist() == [[1, 2], [3, 4]]
    with pytest.raises(blocks.BlockError, match="rows"):
        blocks.table(path, 3, 2)
    path.write_text("1 2\n3 nan\n")
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.table(path, 2, 2)
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.table(tmp_path / "none.dat", 2, 2)


def test_strings_are_traced_through_the_netlist():
    ports, devices = netlist.read(CASES / "string_netlist.spice", "demo")
    assert [device.name for device in netlist.string(devices, "vb", "vssa")] == ["xc", "xd"]
    assert netlist.string(devices, "vb", "vssa")[0].resistor_name("xi") == ("r.xi.xc.rbody", "r.xi.xc.rhead")
    first = next(device for device in devices if device.name == "xb")
    assert first.resistor_name("xi") == ("r.xi.xb.x0.rbody", "r.xi.xb.x0.rhead")
    with pytest.raises(netlist.NetlistError, match="2 resistor strings"):
        netlist.string(devices, "va", "vb")
    with pytest.raises(netlist.NetlistError, match="0 resistor strings"):
        netlist.string(devices, "va", "nowhere")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read(CASES / "string_netlist.spice", "isotrim_array")
