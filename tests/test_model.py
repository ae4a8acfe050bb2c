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
NOMINAL = {"is": SATURATION, "xti": 5.0, "bf": 17.0, "ise": 1e-15}
RATIO = 3
# unit resistances (ohm), each kind its own so that a swapped kind shows
CORE_OHM, DIFFUSION_OHM, LADDER_OHM, DIVIDER_OHM = 1000.0, 2000.0, 600.0, 1000.0
COUNTS = {"r2": 25, "r1": 100, "diffusion": 30, "ladder": 1, "shunt": 1, "top": 1, "bottom": 200}
R2_OHM = COUNTS["r2"] * CORE_OHM
BELOW_LADDER_OHM = COUNTS["r1"] * CORE_OHM + COUNTS["diffusion"] * DIFFUSION_OHM
CHAIN_OHM = model.LADDER_UNITS * LADDER_OHM
# the shunt of half the chain carries two thirds of the ladder current, so a step of the
# taps is a third of a poly unit
SHUNT_OHM = CHAIN_OHM / 2
STEP_OHM = LADDER_OHM / 3
LADDER_TOTAL_OHM = model.LADDER_UNITS * STEP_OHM
OPEN_OHM = 1e18
LEVELS = np.linspace(0.0, 4.0, 41)


def ideal_pnp():
    """An ideal pair: VBE = VT ln(I / IS), the Q2 group eight times the area."""
    thermal = model.thermal_voltage(TEMPS)[:, None]
    vbe1 = thermal * np.log(CURRENTS / SATURATION)
    vbe2 = thermal * np.log(CURRENTS / (model.Q2_UNITS * SATURATION))
    sensitivity = {term: np.zeros_like(vbe1) for term in model.PNP_TERMS}
    sensitivity["is"] = -thermal * np.ones_like(vbe1)
    return model.Pnp(TEMPS, CURRENTS, vbe1, vbe2, sensitivity, NOMINAL)


def unit(ohm):
    # a small head keeps both parts positive
    return model.Unit(np.full(TEMPS.size, 1.0), np.full(TEMPS.size, ohm - 1.0))


def diffusion(ohm, leak=0.0):
    return model.Diffusion(np.full(TEMPS.size, ohm), LEVELS, np.full((TEMPS.size, LEVELS.size), leak))


def units(unit_leak=0.0, shunt_leak=0.0, shunt_ohm=SHUNT_OHM):
    return {"core": unit(CORE_OHM), "diffusion": diffusion(DIFFUSION_OHM, unit_leak), "ladder": unit(LADDER_OHM),
            "shunt": diffusion(shunt_ohm, shunt_leak), "divider": unit(DIVIDER_OHM)}


def core(**leaks):
    return model.Core(ideal_pnp(), units(**leaks), RATIO)


def part(pnp, q1=None, q2=None, counts=None):
    result = model.nominal_part(pnp, counts or COUNTS)
    if q1 is not None:
        result.q1 = pnp.draws(q1)
    if q2 is not None:
        result.q2 = [pnp.draws(values) for values in q2]
    return result


def solve(code=16, vos_ea=0.0, mirror_error=0.0, vos_buf=0.0, leak=None, q1=None, q2=None, temp=27.0,
          counts=None, **leaks):
    equations = core(**leaks)
    leak = np.zeros(model.TAPS) if leak is None else leak
    return equations.solve(equations.pnp.index(temp), code, part(equations.pnp, q1, q2, counts), vos_ea,
                           mirror_error, vos_buf, leak)


def ptat_current(extra_log=0.0, vos=0.0, temp=27.0):
    thermal = float(model.thermal_voltage(temp))
    return (thermal * (math.log(model.Q2_UNITS * RATIO) + extra_log) - vos) / R2_OHM


def flat_loop(weight, gm_id):
    zeros = np.zeros(TEMPS.size)
    return model.Loop(TEMPS, zeros, zeros, zeros, np.zeros((TEMPS.size, model.TAPS)), weight, gm_id)


# Core equations

def test_ideal_pair_gives_vt_ln_8n():
    point = solve()
    print(f"I2 {point['i2'] * 1e6:.4f} uA, I1 {point['i1'] * 1e6:.4f} uA")
    assert point["vb"] - point["vbe2"] == pytest.approx(point["i2"] * R2_OHM, rel=1e-9)
    assert point["va"] - point["vbe2"] == pytest.approx(float(model.thermal_voltage(27.0)) * math.log(24.0),
                                                        rel=1e-7)
    assert point["i2"] == pytest.approx(ptat_current(), rel=1e-7)
    assert point["i1"] == pytest.approx(RATIO * point["i2"], rel=1e-12)


def test_current_is_ptat_over_temperature():
    for temp in TEMPS:
        assert solve(temp=temp)["i2"] == pytest.approx(ptat_current(temp=temp), rel=1e-7)


def test_tap_and_output_follow_the_code():
    point = solve(code=10)
    vtap = point["va"] + point["i1"] * (BELOW_LADDER_OHM + 10 * STEP_OHM)
    assert point["vtap"] == pytest.approx(vtap, rel=1e-9)
    assert point["vref"] == pytest.approx(1.005 * vtap, rel=1e-9)
    assert point["vt1"] == pytest.approx(point["va"] + point["i1"] * (BELOW_LADDER_OHM + LADDER_TOTAL_OHM), rel=1e-9)
    assert point["taps"][10] == pytest.approx(vtap, rel=1e-12)
    assert point["rtap"] == pytest.approx(BELOW_LADDER_OHM + 10 * STEP_OHM, rel=1e-12)
    assert point["diffusion"] == pytest.approx(COUNTS["diffusion"] * DIFFUSION_OHM, rel=1e-12)
    assert point["ladder"] == pytest.approx(LADDER_TOTAL_OHM, rel=1e-12)
    assert point["shunt_share"] == pytest.approx(2 / 3, rel=1e-12)
    assert point["shunt_current"] == pytest.approx(2 / 3 * point["i1"], rel=1e-12)


def test_open_shunt_gives_the_poly_ladder():
    point = solve(code=10, shunt_ohm=OPEN_OHM)
    print(f"open shunt: tap 10 {point['vtap']:.6f} V, vt1 {point['vt1']:.6f} V")
    expected = point["va"] + point["i1"] * (BELOW_LADDER_OHM + np.arange(model.TAPS) * LADDER_OHM)
    assert point["taps"] == pytest.approx(expected, rel=1e-12)
    assert point["rtap"] == pytest.approx(BELOW_LADDER_OHM + 10 * LADDER_OHM, rel=1e-12)


@pytest.mark.parametrize("shunt_ohm", [CHAIN_OHM / 2, 3 * CHAIN_OHM, CHAIN_OHM / 7])
def test_shunt_across_the_chain_spaces_the_taps_evenly(shunt_ohm):
    point = solve(code=31, shunt_ohm=shunt_ohm)
    parallel = shunt_ohm * CHAIN_OHM / (shunt_ohm + CHAIN_OHM)
    rise = point["taps"] - point["taps"][0]
    expected = np.arange(model.TAPS) / model.LADDER_UNITS * point["i1"] * parallel
    assert rise == pytest.approx(expected, rel=1e-12, abs=1e-15)
    assert point["taps"][0] == pytest.approx(point["va"] + point["i1"] * BELOW_LADDER_OHM, rel=1e-12)
    assert point["shunt_current"] == pytest.approx(point["i1"] * CHAIN_OHM / (shunt_ohm + CHAIN_OHM), rel=1e-12)


def test_codes_may_differ_between_parts():
    equations = core()
    many = model.nominal_part(equations.pnp, COUNTS)
    point = equations.solve(1, np.array([0, 31]), many, 0.0, np.zeros(2), 0.0, np.zeros(model.TAPS))
    assert point["vtap"][1] - point["vtap"][0] == pytest.approx(point["i1"][0] * LADDER_TOTAL_OHM, rel=1e-9)


def test_parts_solve_together_as_apart():
    equations = core(shunt_leak=1e-9)
    many = model.nominal_part(equations.pnp, COUNTS)
    many.shunt = np.array([0.5, 1.0, 2.0])
    many.ladder = np.stack([many.ladder * scale for scale in (1.0, 1.01, 0.98)])
    together = equations.solve(2, np.array([3, 16, 28]), many, 0.0, np.zeros(3), 0.0, np.zeros(model.TAPS))
    for index, code in enumerate((3, 16, 28)):
        one = model.nominal_part(equations.pnp, COUNTS)
        one.shunt, one.ladder = many.shunt[index], many.ladder[index]
        alone = equations.solve(2, code, one, 0.0, 0.0, 0.0, np.zeros(model.TAPS))
        assert together["vtap"][index] == pytest.approx(alone["vtap"], rel=1e-12)
        assert together["taps"][index] == pytest.approx(alone["taps"], rel=1e-12)


def test_amplifier_offset_lowers_the_current():
    assert solve(vos_ea=1e-3)["i2"] == pytest.approx(ptat_current(vos=1e-3), rel=1e-7)
    assert solve(vos_ea=-1e-3)["i2"] == pytest.approx(ptat_current(vos=-1e-3), rel=1e-7)


def test_mirror_error_sets_the_current_ratio():
    point = solve(mirror_error=0.01)
    assert point["i1"] == pytest.approx(RATIO * 1.01 * point["i2"], rel=1e-12)
    assert point["i2"] == pytest.approx(ptat_current(extra_log=math.log(1.01)), rel=1e-7)


def test_buffer_offset_is_scaled_by_the_gain():
    plain, offset = solve(), solve(vos_buf=1e-3)
    assert offset["vref"] - plain["vref"] == pytest.approx(1.005e-3, rel=1e-9)


def test_q1_saturation_current_draw():
    point = solve(q1=dict(NOMINAL, **{"is": 1.02 * SATURATION}))
    assert point["i2"] == pytest.approx(ptat_current(extra_log=-math.log(1.02)), rel=1e-6)


def test_one_q2_unit_counts_an_eighth():
    units_q2 = [dict(NOMINAL) for _ in range(model.Q2_UNITS)]
    units_q2[3]["is"] = 1.08 * SATURATION
    point = solve(q2=units_q2)
    assert point["i2"] == pytest.approx(ptat_current(extra_log=math.log(1.08) / 8), rel=1e-6)


# Leakage

def test_selector_leakage_leaves_the_ladder_above_q1():
    leak = np.zeros(model.TAPS)
    leak[0] = 10e-9
    point = solve(code=5, leak=leak)
    current_q1 = point["i1"] - 10e-9
    # every step above tap 0 carries the leak as well
    expected = point["va"] + current_q1 * BELOW_LADDER_OHM + point["i1"] * 5 * STEP_OHM
    assert point["vtap"] == pytest.approx(expected, rel=1e-9)
    assert point["leak"] == pytest.approx(10e-9)


@pytest.mark.parametrize("code", [10, 20, 31])
def test_tap_leakage_inside_the_ladder_moves_the_taps(code):
    leaked, where = 20e-9, 10
    leak = np.zeros(model.TAPS)
    leak[where] = leaked
    point = solve(code=code, leak=leak)
    base = point["va"] + (point["i1"] - leaked) * BELOW_LADDER_OHM

    # The leak returns through t0 by two paths: down the chain below it, and up the chain
    # and back through the shunt, which carries m r / (N r + Rs) of it
    units, step = model.LADDER_UNITS, LADDER_OHM
    around = leaked * where * step / (units * step + SHUNT_OHM)
    if code <= where:
        shift = -leaked * code * step * ((units - where) * step + SHUNT_OHM) / (units * step + SHUNT_OHM)
    else:
        shift = -around * (SHUNT_OHM + (units - code) * step)
    print(f"leak of {leaked * 1e9:g} nA at tap {where} moves tap {code} by {shift * 1e6:.3f} uV")
    assert point["vtap"] - base == pytest.approx(point["i1"] * code * STEP_OHM + shift, rel=1e-10)
    assert point["taps"][0] == pytest.approx(base, rel=1e-12)


def test_diffusion_leakage_splits_each_unit_between_its_ends():
    unit_leak, shunt_leak, code = 2e-9, 0.5e-9, 7
    point = solve(code=code, unit_leak=unit_leak, shunt_leak=shunt_leak)
    count = COUNTS["diffusion"]
    total = count * unit_leak + shunt_leak
    current_q1 = point["i1"] - total
    print(f"leakage {point['leak'] * 1e9:.3f} nA of {point['i1'] * 1e6:.3f} uA")
    assert point["leak"] == pytest.approx(total, rel=1e-12)

    # Unit j carries Q1's current, half its bottom neighbour's share and all below it
    section = DIFFUSION_OHM * (count * current_q1 + unit_leak * count ** 2 / 2)
    poly = COUNTS["r1"] * CORE_OHM * (current_q1 + count * unit_leak)
    # Half the shunt's leakage leaves at t0 and half at vt1, so the ladder carries I1 less the half
    ladder = code * STEP_OHM * (point["i1"] - shunt_leak / 2)
    assert point["vtap"] == pytest.approx(point["va"] + section + poly + ladder, rel=1e-10)
    assert point["va"] == pytest.approx(float(model.thermal_voltage(27.0)) * math.log(current_q1 / SATURATION),
                                        rel=1e-6)


def test_shunt_leakage_scales_with_its_units():
    # 31 units of a 31st of the resistance each hold the same ladder and leak 31 times over
    counts = dict(COUNTS, shunt=31)
    equations = model.Core(ideal_pnp(), dict(units(shunt_leak=1e-9), shunt=diffusion(SHUNT_OHM / 31, 1e-9)), RATIO)
    point = equations.solve(1, 16, part(equations.pnp, counts=counts), 0.0, 0.0, 0.0, np.zeros(model.TAPS))
    single = solve(code=16, shunt_leak=1e-9)
    assert point["leak"] == pytest.approx(31e-9, rel=1e-12)
    assert single["leak"] == pytest.approx(1e-9, rel=1e-12)
    assert point["ladder"] == pytest.approx(LADDER_TOTAL_OHM, rel=1e-12)


def test_diffusion_table_out_of_range_or_garbled_fails():
    table = diffusion(DIFFUSION_OHM, 1e-9)
    assert table.leakage(1, [0.7, 1.2]) == pytest.approx([1e-9, 1e-9])
    with pytest.raises(model.ModelError, match="outside the leakage table"):
        table.leakage(1, 4.1)
    with pytest.raises(model.ModelError, match="shape"):
        model.Diffusion(np.ones(3), LEVELS, np.zeros((3, LEVELS.size - 1)))
    with pytest.raises(model.ModelError, match="rise"):
        model.Diffusion(np.ones(3), LEVELS[::-1], np.zeros((3, LEVELS.size)))
    with pytest.raises(model.ModelError, match="positive"):
        model.Diffusion(-np.ones(3), LEVELS, np.zeros((3, LEVELS.size)))


# Mirror

def test_mirror_draws_follow_their_weights():
    equations = core()
    loop = flat_loop([0.7, 0.75, 0.8], [3.0, 2.5, 2.0])
    offsets = {"mirror_resistors": 0.002, "mirror_vth": 1e-3}
    curve = equations.curve(16, part(equations.pnp), loop, offsets=offsets)
    expected = 1 + np.array([-0.0014 + 0.003, -0.0015 + 0.0025, -0.0016 + 0.002])
    assert curve["i1"] / curve["i2"] == pytest.approx(RATIO * expected, rel=1e-12)
    swapped = equations.curve(16, part(equations.pnp), loop, offsets={"mirror_resistors": -0.002,
                                                                     "mirror_vth": -1e-3})
    assert swapped["i1"] / swapped["i2"] == pytest.approx(RATIO * (2 - expected), rel=1e-12)


def test_mirror_resistors_takes_mp1_mean_less_mp2():
    assert model.mirror_resistors([1.003, 1.0, 1.006], 1.001) == pytest.approx(0.002, abs=1e-15)
    assert model.mirror_resistors([1.001, 1.001, 1.001], 1.004) == pytest.approx(-0.003, abs=1e-15)
    with pytest.raises(model.ModelError, match="positive"):
        model.mirror_resistors([1.0, -1.0, 1.0], 1.0)
    with pytest.raises(model.ModelError, match="not numeric"):
        model.mirror_resistors(["x", 1.0, 1.0], 1.0)


def test_unknown_offset_fails():
    equations = core()
    with pytest.raises(model.ModelError, match="unknown offsets"):
        equations.curve(16, part(equations.pnp), flat_loop(np.zeros(3), np.zeros(3)), offsets={"mirror": 0.01})


# Output and inputs

def test_largest_error_either_sign():
    transistors = np.array([1.200, 1.201, 1.202])
    assert model.max_error_mv(transistors + [0, 1e-3, -2e-3], transistors) == pytest.approx(2.0)
    assert model.max_error_mv(transistors + [0, -1e-3, 2e-3], transistors) == pytest.approx(2.0)
    assert model.max_error_mv(transistors, transistors + [3e-3, 0, 0]) == pytest.approx(3.0)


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
        pnp.draws({"is": SATURATION, "xti": 5.0, "ise": 1e-15})
    with pytest.raises(model.ModelError, match="not positive"):
        pnp.draws(dict(NOMINAL, bf=-3.0))
    kinds = units()
    del kinds["shunt"]
    with pytest.raises(model.ModelError, match="shunt"):
        model.Core(pnp, kinds, RATIO)
    with pytest.raises(model.ModelError, match="mirror ratio"):
        model.Core(pnp, units(), 2.5)
    with pytest.raises(model.ModelError, match="counts lack"):
        model.nominal_part(pnp, {"r2": 25})


def test_out_of_range_inputs_fail():
    with pytest.raises(model.ModelError, match="code"):
        solve(code=32)
    with pytest.raises(model.ModelError, match="no row"):
        solve(temp=30.0)
    with pytest.raises(model.ModelError, match="taps"):
        solve(leak=np.zeros(model.TAPS - 1))
    with pytest.raises(model.ModelError, match="ladder"):
        model.Part({}, [{}] * 8, np.ones(2), np.ones(2), np.ones(3), np.ones((30, 2)), 1.0, 1, np.ones(2),
                   np.ones(2))
    with pytest.raises(model.ModelError, match="shunt holds"):
        model.Part({}, [{}] * 8, np.ones(2), np.ones(2), np.ones(3), np.ones((31, 2)), 1.0, 0, np.ones(2),
                   np.ones(2))
    with pytest.raises(model.ModelError, match="not positive"):
        model.Part({}, [{}] * 8, np.ones(2), np.ones(2), np.ones(3), np.ones((31, 2)), 0.0, 1, np.ones(2),
                   np.ones(2))
    for shunt, message in (([], "empty"), (np.ones((1, 2)), "one a unit")):
        with pytest.raises(model.ModelError, match=message):
            model.Part.read(ideal_pnp(), NOMINAL, [NOMINAL] * 8, np.ones((2, 2)), np.ones((2, 2)), np.ones(3),
                            [np.ones((1, 2))] * 31, shunt, np.ones((2, 2)), np.ones((2, 2)))


def test_no_branch_current_names_the_side():
    # An offset larger than the pair's dVBE leaves no current at all
    with pytest.raises(model.ModelError, match="lowest gives"):
        solve(vos_ea=0.2)


def test_tables_survive_a_round_trip(tmp_path):
    equations = core(unit_leak=1e-9)
    loop = flat_loop([0.7, 0.75, 0.8], [3.0, 2.5, 2.0])
    reading = model.Loop([27.0], [1e-4], [2e-4], [3e-4], np.zeros((1, model.TAPS)), [0.75], [2.5])
    path = tmp_path / "tables.npz"
    model.save(path, model.Tables(equations.pnp, equations.units, loop, reading, RATIO))
    tables = model.load(path)
    assert tables.ratio == RATIO
    assert sorted(tables.units) == sorted(model.KINDS)
    assert isinstance(tables.units["shunt"], model.Diffusion)
    assert tables.units["diffusion"].leak == pytest.approx(equations.units["diffusion"].leak)
    assert tables.reading.mirror_gm_id == pytest.approx([2.5])
    again = model.Core(tables.pnp, tables.units, tables.ratio)
    assert again.solve(1, 16, part(again.pnp), 0.0, 0.0, 0.0, np.zeros(model.TAPS))["vref"] == pytest.approx(
        equations.solve(1, 16, part(equations.pnp), 0.0, 0.0, 0.0, np.zeros(model.TAPS))["vref"], rel=1e-15)


def test_tables_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "tables.npz"
    np.savez(path, temps_c=TEMPS)
    with pytest.raises(model.ModelError, match="lack"):
        model.load(path)
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not a table")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(garbled)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "none.npz")


# Block runs and netlists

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


def test_array_splits_r1_the_ladder_and_the_shunt():
    array = netlist.Array(*netlist.read(CASES / "array_netlist.spice", "demo_array"))
    assert [device.name for device in array.diffusion] == ["xr1_0", "xr1_1"]
    assert [device.name for device in array.r1_poly] == ["xr1_2", "xr1_3"]
    assert [device.name for device in array.ladder[4]] == ["xrl4"]
    assert [device.name for device in array.ladder[30]] == ["xrl30"]
    assert [device.name for device in array.shunt] == ["xrls0"]
    assert array.diffusion[0].diffusion_name("xi.xarray") == "r.xi.xarray.xr1_0.r0"
    assert array.units["shunt"].call() == "sky130_fd_pr__res_generic_nd w=0.5 l=76.68"
    assert array.units["ladder"].call() == "sky130_fd_pr__res_high_po w=1.41 l=4.59"
    assert len(array.q2) == 8 and array.q1[0].name == "xq1"
    with pytest.raises(netlist.NetlistError, match="no head"):
        array.diffusion[0].resistor_name("xi.xarray")
    with pytest.raises(netlist.NetlistError, match="not a diffusion"):
        array.r1_poly[0].diffusion_name("xi.xarray")
    divider = netlist.Divider(*netlist.read(CASES / "string_netlist.spice", "demo_divider"))
    assert model.unit_counts(array, divider) == {"r2": 3, "r1": 2, "diffusion": 2, "ladder": 1, "shunt": 1,
                                                 "top": 2, "bottom": 3}


def shunt_string(count):
    """The shunt as a string of count units from t0 to vt1."""
    nodes = ["t0"] + [f"sn{index}" for index in range(1, count)] + ["vt1"]
    return "\n".join(f"xrls{index} {low} {high} vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68"
                     for index, (low, high) in enumerate(zip(nodes, nodes[1:])))


def edited_array(tmp_path, edits, source="array_netlist.spice"):
    text = (CASES / source).read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "array.spice"
    path.write_text(text)
    return netlist.Array(*netlist.read(path, "demo_array"))


@pytest.mark.parametrize("count", [2, 31])
def test_shunt_of_many_units_is_one_string(tmp_path, count):
    array = edited_array(tmp_path, [(shunt_string(1), shunt_string(count))])
    print(f"shunt of {count} units: {array.shunt[0].name} to {array.shunt[-1].name}")
    assert [device.name for device in array.shunt] == [f"xrls{index}" for index in range(count)]
    assert array.shunt[0].nodes[0] == "t0" and array.shunt[-1].nodes[1] == "vt1"
    assert [device.name for device in array.ladder[16]] == ["xrl16"]


SHUNT = shunt_string(1)


@pytest.mark.parametrize("edits, message", [
    ([("xr1_0 va r1n1", "xr1_0 r1n2 r1n3"), ("xr1_2 r1n2 r1n3", "xr1_2 va r1n1")], "next to va"),
    ([("xrl7 t7 t8 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59",
       "xrl7 t7 t8 vssa sky130_fd_pr__res_high_po w=1.41 l=4.6")], "differs"),
    ([("xq2_3 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40",
       "xq2_3 vssa vssa e2 sky130_fd_pr__pnp_05v5_W0p68L0p68")], "8 PNP units"),
    ([(SHUNT, "")], "0 n[+] strings"),
    ([(SHUNT, SHUNT + "\n" + SHUNT.replace("xrls0", "xrls1"))], "2 n[+] strings"),
    ([(SHUNT, SHUNT.replace("t0 vt1", "t0 t16"))], "0 n[+] strings"),
    ([(SHUNT, shunt_string(2).replace("l=76.68", "l=76", 1))], "n[+] string: xrls1 differs"),
    ([(SHUNT, SHUNT.replace("sky130_fd_pr__res_generic_nd w=0.5", "sky130_fd_pr__res_high_po w=1.41"))],
     "0 n[+] strings"),
    ([("xrl7 t7 t8", "xrl7 t7 t9"), ("xrl8 t8 t9", "xrl8 t9 t8"), ("xrl9 t9 t10", "xrl9 t8 t10")],
     "reaches t9 where t8"),
    ([("xrl7 t7 t8", "xrl7 t7 t9")], "0 poly chains"),
])
def test_array_with_a_slip_fails(tmp_path, edits, message):
    with pytest.raises(netlist.NetlistError, match=message):
        edited_array(tmp_path, edits)


def test_array_with_the_earlier_ladder_fails(tmp_path):
    # each step an n+ unit under a poly unit, in one series string from t0 to vt1
    with pytest.raises(netlist.NetlistError, match="mixes n[+] and poly"):
        netlist.Array(*netlist.read(CASES / "array_netlist_steps.spice", "demo_array"))


def test_mirror_units_and_legs():
    mirror = netlist.Mirror(*netlist.read(CASES / "mirror_netlist.spice", "demo_mirror"))
    assert [device.name for device in mirror.mp1] == ["xmp1a", "xmp1b"]
    assert mirror.mp2.name == "xmp2" and mirror.ratio == 2
    assert [device.name for device in mirror.legs["xmp1b"]] == ["xrd1b1", "xrd1b2"]
    assert mirror.unit.call() == "sky130_fd_pr__res_high_po w=0.69 l=105"


@pytest.mark.parametrize("old, new, message", [
    ("xmp2 vt2 vg", "xmp2 vt1 vg", "on vt2"),
    ("xmp1b vt1 vg", "xmp1b vt1 vgx", "one gate"),
    ("xrd22 d2 s2 vssa sky130_fd_pr__res_high_po w=0.69 l=105",
     "xrd22 d2 s2 vssa sky130_fd_pr__res_high_po w=0.69 l=100", "differs"),
])
def test_mirror_with_a_slip_fails(tmp_path, old, new, message):
    text = (CASES / "mirror_netlist.spice").read_text()
    assert old in text
    path = tmp_path / "mirror.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.Mirror(*netlist.read(path, "demo_mirror"))
