#!/usr/bin/env python3
"""Isotrim error model against the transistors."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isotrim import blocks, continuation, fixture, model, netlist, transistors, trim  # noqa: E402

ARRAY = "xi.xarray"
BUFFER = "xi.xbuf"
MIRROR = "xi.xmirror"
PRINT_CHUNK = 40


def mismatch_on(header):
    """Tell from the corner's header whether this run is a mismatch sample."""
    text = pathlib.Path(header).read_text()
    switches = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        sys.exit(f"model: the header sets MC_MM_SWITCH {switches}, not once to 0 or 1")
    return switches[0] == "1"


def read_draws(macro, part, array, divider, mirror, pnp, nominal_units):
    """Read the part's own PNP parameters and resistor values from a run of the whole macro.

    Returns the model's part and the mirror's degeneration error (model.mirror_resistors)."""
    poly = {"r2": (ARRAY, array.r2), "r1": (ARRAY, array.r1_poly), "top": (BUFFER, divider.top),
            "bottom": (BUFFER, divider.bottom)}
    for index, segment in enumerate(array.ladder):
        poly[f"ladder{index}"] = (ARRAY, segment)
    for unit, leg in mirror.legs.items():
        poly[f"leg_{unit}"] = (MIRROR, leg)
    diffusion = {"diffusion": array.diffusion, "shunt": array.shunt}
    names = {key: [device.resistor_name(path) for device in devices] for key, (path, devices) in poly.items()}
    vectors = [f"@{name}[resistance]" for pairs in names.values() for pair in pairs for name in pair]
    diffusion_names = {key: [f"@{device.diffusion_name(ARRAY)}[resistance]" for device in devices]
                       for key, devices in diffusion.items()}
    vectors += [name for values in diffusion_names.values() for name in values]
    prints = "\n".join(f"print {' '.join(vectors[start:start + PRINT_CHUNK])}"
                       for start in range(0, len(vectors), PRINT_CHUNK))
    terms = list(model.PNP_TERMS)
    log = macro.run("draws", transistors.READING_TEMP,
                    fixture.supply_and_code(trim.NOMINAL_CODE, transistors.READING_VDD), part.reading_seed,
                    f"op\nshowmod q : {' '.join(terms)}\n{prints}")
    values = blocks.printed(log, vectors)
    models = blocks.showmod(log, terms)

    # PNP units by instance path
    def unit(device):
        path = f"{ARRAY}.{device.name}"
        if path not in models:
            sys.exit(f"model: the run lists no PNP model for {path}")
        return models[path]

    # Poly units as (head, body) ratios to the nominal unit of their kind
    def ratios(key, kind):
        head, body = nominal_units[kind]
        return [(values[f"@{pair[1]}[resistance]"] / head, values[f"@{pair[0]}[resistance]"] / body)
                for pair in names[key]]

    # Diffusion units as plain ratios
    def plain(key, kind):
        return [values[name] / nominal_units[kind] for name in diffusion_names[key]]

    # Each mirror leg against the nominal leg
    def leg(device):
        head, body = nominal_units["degeneration"]
        pairs = ratios(f"leg_{device.name}", "degeneration")
        return sum(pair[0] * head + pair[1] * body for pair in pairs) / (len(pairs) * (head + body))

    drawn = model.Part.read(pnp, unit(array.q1[0]), [unit(device) for device in array.q2],
                            ratios("r2", "core"), ratios("r1", "core"), plain("diffusion", "diffusion"),
                            [ratios(f"ladder{index}", "ladder") for index in range(model.LADDER_UNITS)],
                            plain("shunt", "shunt"),
                            ratios("top", "divider"), ratios("bottom", "divider"))
    resistors = float(model.mirror_resistors([leg(device) for device in mirror.mp1], leg(mirror.mp2)))
    return drawn, resistors


def levels(curve, r1p):
    """Node levels of the model's operating points, for the loop blocks."""
    return {"i1": curve["i1"], "vb": curve["vb"], "vt1": curve["vt1"], "vt2": curve["vb"] + curve["i2"] * r1p,
            "taps": curve["taps"]}


def zero_loop(temps):
    count = np.size(temps)
    zeros = np.zeros(count)
    return model.Loop(np.atleast_1d(temps), zeros, zeros, zeros, np.zeros((count, model.TAPS)), zeros, zeros)


def loop_from_run(temps, run, gain):
    """The loop terms that a loop block run gives, in the model's own terms."""
    return model.Loop(temps, run["vos_ea"], run["mirror_error"], run["vref"] / gain - run["vtap"], run["leak"],
                      run["mirror_weight"], run["mirror_gm_id"])


def solve_with_loop(env, folder, name, core, part, temps, code, vdd, r1p, mirror, offsets=None):
    """Solve the core with ideal amplifiers, run the loop blocks at its levels, and solve again."""
    first = core.curve(code, part, zero_loop(temps))
    run = blocks.loop_tables(env, folder, name, temps, levels(first, r1p), code, vdd, mirror, core.ratio)
    loop = loop_from_run(temps, run, first["gain"])
    return core.curve(code, part, loop, offsets=offsets), loop


def main():
    env = fixture.environment("model")
    vdd = float(env["SIGNOFF_VDD"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    sample = mismatch_on(env["SIGNOFF_HEADER"])
    try:
        array = netlist.Array(*netlist.read(env["SIGNOFF_NETLIST"], "isotrim_array"))
        divider = netlist.Divider(*netlist.read(env["SIGNOFF_NETLIST"], "isotrim_buf"))
        mirror = netlist.Mirror(*netlist.read(env["SIGNOFF_NETLIST"], "isotrim_mirror"))
    except netlist.NetlistError as error:
        sys.exit(f"model: {error}")
    if mirror.ratio != fixture.MIRROR_RATIO:
        sys.exit(f"model: isotrim_mirror holds {mirror.ratio} MP1 units, the fixture probes {fixture.MIRROR_RATIO}")

    # Transistors, trimmed as production does
    macro = continuation.Macro(folder, fixture.deck("Isotrim model bench", env), transistors.PROBES)
    try:
        part_run = transistors.trim_part(macro, vdd, "model")

        # Blocks alone at the corner
        print("model: PNP units, resistor units", flush=True)
        pnp = blocks.pnp_tables(env, folder, array)
        units, nominal_units = blocks.unit_tables(env, folder, array, divider, mirror)
        part, resistors = read_draws(macro, part_run, array, divider, mirror, pnp, nominal_units)
        core = model.Core(pnp, units, mirror.ratio)
    except (continuation.SolveError, blocks.BlockError, model.ModelError) as error:
        sys.exit(f"model: {error}")
    temps = blocks.temperatures(blocks.LOOP_TEMPS)
    # The transistors' sweep holds 27 C besides the 5 C grid of the block tables
    common = np.isin(part_run.temps, temps)
    if not np.array_equal(part_run.temps[common], temps):
        sys.exit("model: the transistor sweep lacks temperatures of the block tables")
    transistor_vref = part_run.vref[common]
    r1p_all = units["r1p"].string(np.array([len(array.r1p), len(array.r1p)], dtype=float), slice(None))
    r1p = r1p_all[[pnp.index(temp) for temp in temps]]

    try:
        # The reading at code 16, 27 C and 3.3 V, for the model's own code
        print("model: loop blocks at the reading", flush=True)
        r1p_reading = r1p_all[pnp.index(transistors.READING_TEMP)]
        reading, loop16 = solve_with_loop(env, folder, "loop16", core, part, [transistors.READING_TEMP],
                                          trim.NOMINAL_CODE, transistors.READING_VDD, r1p_reading, mirror)

        # A sample's own offsets, from its own reading: its draw less the nominal blocks'.
        # The mirror's share that its degeneration resistors do not explain is taken as
        # a threshold mismatch.
        transistor = part_run.reading
        mirror_error = float(transistor["mp1"][0] / (mirror.ratio * transistor["mp2"][0]) - 1.0)
        insitu = {
            "vos_ea": float(transistor["va"][0] - transistor["vb"][0] - loop16.vos_ea[0]),
            "vos_buf": float(transistor["vref"][0] / reading["gain"][0] - transistor["vtap"][0] - loop16.vos_buf[0]),
            "mirror_resistors": resistors,
            "mirror_vth": float((mirror_error - loop16.mirror_error[0] + loop16.mirror_weight[0] * resistors)
                                / loop16.mirror_gm_id[0]),
        }
        offsets = insitu if sample else {}
        reading = core.curve(trim.NOMINAL_CODE, part, loop16, offsets=offsets)
        model_code = trim.trim_code(float(reading["vref"][0]))

        # The trimmed curve at the transistors' code and the corner supply
        print(f"model: loop blocks over temperature at code {part_run.code}", flush=True)
        curve, loop = solve_with_loop(env, folder, "loop", core, part, temps, part_run.code, vdd, r1p, mirror,
                                      offsets)
    except (blocks.BlockError, model.ModelError, trim.TrimError) as error:
        sys.exit(f"model: {error}")

    error_mv = model.max_error_mv(curve["vref"], transistor_vref)
    hot = int(np.argmax(temps))
    cold = int(np.argmin(temps))

    # Tables and curves for the long records and the documents
    model.save(folder / "model_tables.npz", model.Tables(pnp, units, loop, loop16, core.ratio))
    np.savetxt(folder / "model.csv", np.column_stack([temps, transistor_vref, curve["vref"]]), delimiter=",",
               header="temp_c,transistors_v,model_v", comments="", fmt="%.7f")

    print(f"model: transistors' code {part_run.code}, model's own code {model_code}")
    for temp, transistor_v, model_v in zip(temps, transistor_vref, curve["vref"]):
        print(f"model: {temp:6.1f} C  transistors {transistor_v:.6f} V  model {model_v:.6f} V"
              f"  difference {(model_v - transistor_v) * 1e3:+.3f} mV")
    print(f"code = {part_run.code}")
    print(f"model_code = {model_code}")
    print(f"vref16_model_v = {float(reading['vref'][0]):.6f}")
    print(f"vref16_transistors_v = {part_run.vref16:.6f}")
    # Parameters at the reading: code 16, 27 C, 3.3 V
    point = {key: float(np.ravel(value)[0]) for key, value in reading.items() if np.size(value) == 1}
    print(f"mirror_ratio = {core.ratio}")
    print(f"i2_27c_ua = {point['i2'] * 1e6:.5f}")
    print(f"dvbe_27c_mv = {(point['va'] - point['vbe2']) * 1e3:.4f}")
    print(f"vbe1_27c_v = {point['va']:.6f}")
    print(f"r2_27c_kohm = {point['r2'] / 1e3:.5f}")
    print(f"diffusion_27c_kohm = {point['diffusion'] / 1e3:.5f}")
    print(f"rtap16_27c_kohm = {point['rtap'] / 1e3:.5f}")
    print(f"ladder_27c_kohm = {point['ladder'] / 1e3:.5f}")
    print(f"shunt_27c_kohm = {point['shunt'] / 1e3:.5f}")
    print(f"shunt_share_27c_pct = {point['shunt_share'] * 100:.4f}")
    print(f"gain = {point['gain']:.6f}")
    print(f"vos_ea_27c_mv = {(loop16.vos_ea[0] + offsets.get('vos_ea', 0.0)) * 1e3:.5f}")
    print(f"mirror_error_27c_pct = {loop16.mirror(0, offsets) * 100:.5f}")
    print(f"mirror_weight_27c = {loop16.mirror_weight[0]:.5f}")
    print(f"mirror_gm_id_27c = {loop16.mirror_gm_id[0]:.5f}")
    print(f"vos_buf_27c_mv = {(loop16.vos_buf[0] + offsets.get('vos_buf', 0.0)) * 1e3:.5f}")
    print(f"leak_125c_na = {curve['leak'][hot] * 1e9:.5f}")
    print(f"selector_leak_125c_na = {loop.leak_a[hot].sum() * 1e9:.5f}")
    print(f"vos_ea_span_mv = {(loop.vos_ea[hot] - loop.vos_ea[cold]) * 1e3:.5f}")
    print(f"mirror_error_span_pct = {(loop.mirror_error[hot] - loop.mirror_error[cold]) * 100:.5f}")
    print(f"insitu_vos_ea_mv = {insitu['vos_ea'] * 1e3:.5f}")
    print(f"insitu_mirror_error_pct = {(mirror_error - loop16.mirror_error[0]) * 100:.5f}")
    print(f"insitu_mirror_resistors_pct = {insitu['mirror_resistors'] * 100:.5f}")
    print(f"insitu_mirror_vth_mv = {insitu['mirror_vth'] * 1e3:.5f}")
    print(f"insitu_vos_buf_mv = {insitu['vos_buf'] * 1e3:.5f}")
    print(f"max_error_mv = {error_mv:.4f}")


if __name__ == "__main__":
    main()
