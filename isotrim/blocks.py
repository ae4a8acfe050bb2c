"""Isotrim block simulations for the error model."""
import pathlib
import re
import subprocess

import numpy as np

from isotrim import continuation, fixture, model, netlist

# block tables on a 1 C grid, so that they hold the 27 C reading as well as the 5 C sweep
TEMPS = (-40, 125, 1)
LOOP_TEMPS = (-40, 125, 5)
# emitter current grid of the PNP tables, wide enough for a Q2 unit's eighth share
CURRENTS = (0.05e-6, 16e-6, 0.05e-6)
# relative step of the parameter changes that give VBE's sensitivities
NUDGE = 0.01
# the kit's W3p40L3p40 unit runs on this card, whatever its subcircuit's name
PNP_MODEL = "sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model"
UNIT_CURRENT = 1e-6
# levels of the diffusion leakage table, low, high and step in V
LEAK_LEVELS = (0.0, 1.6, 0.05)
# v(va) - v(vb) that the amplifier may need before its levels are not worth reading
VOS_LIMIT = 0.05

_NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_PRINT = re.compile(rf"^(\S+)\s*=\s*({_NUMBER})\s*$")


class BlockError(RuntimeError):
    pass


def temperatures(grid=TEMPS):
    low, high, step = grid
    return np.arange(low, high + step / 2, step, dtype=float)


def currents():
    low, high, step = CURRENTS
    return np.linspace(low, high, int(round((high - low) / step)) + 1)


def nominal_header(env):
    """Include the corner's models with mismatch off: a block run apart from the macro
    would draw other mismatch than the macro's own run, so the blocks stay nominal and
    each part's draws are read from its own run."""
    return f".include {env['SIGNOFF_HEADER']}\n.param MC_MM_SWITCH=0\n"


def run(folder, name, text):
    """Run one deck in folder and return its log; stop on any sign of failure."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = continuation.failures(log)
    if result.returncode != 0 or bad:
        raise BlockError(f"ngspice failed in {deck.name}: {bad[:3] or result.returncode}")
    return log


def control(commands):
    return f".control\nset num_threads=1\nset wr_singlescale\noption numdgt=10\n{commands}\n.endc\n.end\n"


def table(path, count, columns):
    """Read a wrdata table of count rows and columns values a row (scale included)."""
    path = pathlib.Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    if len(rows) != count or any(len(row) != columns for row in rows):
        raise BlockError(f"{path}: {len(rows)} rows, expected {count} of {columns} values")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return data


def printed(log, names):
    """Return the values that 'print' wrote for each name in a log."""
    values = {}
    for line in log.splitlines():
        match = _PRINT.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BlockError(f"the run printed no value for {missing[:3]}")
    return {name: values[name.lower()] for name in names}


def showmod(log, terms):
    """Return {instance path: {term: value}} from 'showmod q : terms' listings.

    ngspice cuts the model column to 21 characters, so each name must still hold the
    instance path and the colon that ends it."""
    found = {}
    lines = log.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:1] != ["model"]:
            continue
        names = fields[1:]
        if not all(":" in name for name in names):
            raise BlockError(f"showmod names cut before the instance path ends: {names}")
        paths = [name.split(":")[0] for name in names]
        rows = {}
        for row in lines[index + 1:]:
            cells = row.split()
            if not cells:
                if rows:
                    break
                continue
            if cells[0] not in terms:
                break
            if len(cells) != 1 + len(paths):
                raise BlockError(f"showmod row {row.strip()!r} does not fit {len(paths)} models")
            try:
                rows[cells[0]] = [float(cell) for cell in cells[1:]]
            except ValueError:
                raise BlockError(f"showmod row {row.strip()!r} is not numeric") from None
        for column, path in enumerate(paths):
            found[path] = {term: rows[term][column] for term in terms if term in rows}
    for path, values in found.items():
        missing = [term for term in terms if term not in values]
        if missing:
            raise BlockError(f"showmod gave no {missing} for {path}")
    if not found:
        raise BlockError("the run printed no showmod listing")
    return found


def pnp_tables(env, folder, array, span=TEMPS):
    """Simulate the array's PNPs alone with forced emitter currents over temperature
    (span is low, high and step in C)."""
    folder = pathlib.Path(folder)
    temps, grid = temperatures(span), currents()
    low, high, step = CURRENTS
    sweep = f"dc iq1 {low:.6g} {high:.6g} {step:.6g} temp {span[0]} {span[1]} {span[2]}"
    sweep2 = sweep.replace("iq1", "iq2")
    units = "\n".join(f"xq2_{index} 0 0 e2 {array.q1[0].call()}" for index in range(model.Q2_UNITS))
    circuit = (f"* Isotrim PNP units alone\n{nominal_header(env)}"
               f"xq1 0 0 e1 {array.q1[0].call()}\niq1 0 e1 dc 1u\n{units}\niq2 0 e2 dc 1u\n")
    terms = list(model.PNP_TERMS)

    # Read the nominal parameters first, so that the nudges can be typed out
    log = run(folder, "pnp_nominal", circuit + control(f"op\nshowmod q : {' '.join(terms)}"))
    nominal = showmod(log, terms)["xq1"]

    # Sweep both devices, then the Q1 unit with each term nudged up and down
    commands = [sweep, "wrdata pnp_q1.dat v(e1)", sweep2, "wrdata pnp_q2.dat v(e2)"]
    for term in terms:
        for sign, name in ((1, "up"), (-1, "down")):
            value = nominal[term] * (1 + sign * NUDGE)
            commands += [f"altermod @xq1:{PNP_MODEL}[{term}]={value:.9g}", sweep,
                         f"wrdata pnp_{term}_{name}.dat v(e1)"]
        commands.append(f"altermod @xq1:{PNP_MODEL}[{term}]={nominal[term]:.9g}")
    run(folder, "pnp", circuit + control("\n".join(commands)))

    def grid_table(name):
        data = table(folder / name, temps.size * grid.size, 2)
        if not np.allclose(data[: grid.size, 0], grid, rtol=1e-6, atol=1e-12):
            raise BlockError(f"{name}: the current column is not the expected grid")
        return data[:, 1].reshape(temps.size, grid.size)

    sensitivity = {}
    for term in terms:
        change = grid_table(f"pnp_{term}_up.dat") - grid_table(f"pnp_{term}_down.dat")
        if term in model.LOG_TERMS:
            sensitivity[term] = change / (np.log1p(NUDGE) - np.log1p(-NUDGE))
        else:
            sensitivity[term] = change / (2 * NUDGE)
    return model.Pnp(temps, grid, grid_table("pnp_q1.dat"), grid_table("pnp_q2.dat"), sensitivity, nominal)


def unit_kinds(array, divider, mirror):
    """One device of each resistor kind, by the model's names."""
    return dict(array.units, divider=divider.unit, degeneration=mirror.unit)


def unit_tables(env, folder, array, divider, mirror, span=TEMPS):
    """Simulate one unit of each kind alone over temperature.

    Returns {kind: model.Unit or model.Diffusion} and the nominal resistance of each
    kind as ngspice prints it: (head, body) for poly, the resistor alone for diffusion."""
    folder = pathlib.Path(folder)
    temps = temperatures(span)
    kinds = unit_kinds(array, divider, mirror)
    lines, vectors, names, leaks = [], [], [], []
    for kind, device in kinds.items():
        if netlist.is_diffusion(device):
            # The far end goes to ground through an ammeter, so the near end's junction
            # leakage stays out of the resistance
            lines.append(f"x{kind} {kind}_a {kind}_b 0 {device.call()}\ni{kind} 0 {kind}_a dc {UNIT_CURRENT}\n"
                         f"vm{kind} {kind}_b 0 0\nvml{kind} leak {kind}_l 0\nxl{kind} {kind}_l {kind}_l 0 {device.call()}")
            vectors += [f"v({kind}_a)", f"i(vm{kind})"]
            names.append(f"@r.x{kind}.r0[resistance]")
            leaks.append(f"i(vml{kind})")
        else:
            inner = f"x{kind}" if device.model == netlist.RESISTOR else f"x{kind}.x0"
            lines.append(f"x{kind} {kind}_a 0 0 {device.call()}\ni{kind} 0 {kind}_a dc {UNIT_CURRENT}")
            vectors += [f"v({kind}_a)", f"v({inner}.rb)"]
            names += [f"@r.{inner}.rbody[resistance]", f"@r.{inner}.rhead[resistance]"]
    circuit = (f"* Isotrim resistor units alone\n{nominal_header(env)}" + "\n".join(lines)
               + "\nvleak leak 0 dc 0\n")
    low, high, step = LEAK_LEVELS
    commands = [f"op\nprint {' '.join(names)}", f"dc temp {span[0]} {span[1]} {span[2]}",
                f"wrdata units.dat {' '.join(vectors)}"]
    if leaks:
        commands += [f"dc vleak {low:g} {high:g} {step:g} temp {span[0]} {span[1]} {span[2]}",
                     f"wrdata leaks.dat {' '.join(leaks)}"]
    log = run(folder, "units", circuit + control("\n".join(commands)))
    values = printed(log, names)
    data = table(folder / "units.dat", temps.size, 1 + len(vectors))
    levels = np.linspace(low, high, int(round((high - low) / step)) + 1)
    if leaks:
        leak_data = table(folder / "leaks.dat", temps.size * levels.size, 1 + len(leaks))
        if not np.allclose(leak_data[: levels.size, 0], levels, atol=1e-9):
            raise BlockError("leaks.dat: the level column is not the expected grid")
    result, nominal = {}, {}
    column, name, leak = 1, 0, 0
    for kind, device in kinds.items():
        first, second = data[:, column], data[:, column + 1]
        column += 2
        if netlist.is_diffusion(device):
            currents = leak_data[:, 1 + leak].reshape(temps.size, levels.size)
            leak += 1
            result[kind] = model.Diffusion(first / second, levels, currents)
            nominal[kind] = values[names[name]]
            name += 1
        else:
            result[kind] = model.Unit((first - second) / UNIT_CURRENT, second / UNIT_CURRENT)
            nominal[kind] = (values[names[name + 1]], values[names[name]])
            name += 2
    return result, nominal


def _level(temps, values):
    """A source that follows the model's level over temperature, or holds it at one point."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 1:
        return f"{values[0]:.9g}"
    pairs = ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {pairs})"


LOOP = """\
* Isotrim loop blocks at the core's operating point
{header}.include {netlist}
.option reltol=1e-5 vntol=1e-8
{supply}

* mirror with its drains held at the core's levels, and its gate servoed so that
* MP1 carries the model's branch current
xmirror vdda 0 vg vt1m vt2m vbn isotrim_mirror
bvt1 vt1s 0 v={vt1}
vmt1 vt1m vt1s 0
bvt2 vt2s 0 v={vt2}
vmt2 vt2m vt2s 0
fservo 0 vg vmt1 1
bi1 vg 0 i={i1}
cvg vg 0 40f
xbias vdda 0 vbn vbp isotrim_bias

* amplifier at the core's common mode, its output held at the mirror gate
binp inp 0 v={vb}
eservo inn inp eaout vg 1
xea vdda 0 inp inn eaout vbn vbp isotrim_ea

* selector fed from the ladder's levels, buffer on the selected tap
{taps}
xtrimsel vdda 0 pin4 pin3 pin2 pin1 pin0 {tap_nodes} vtap isotrim_trimsel
xbuf vdda 0 vtap vref vref vbn vbp vdda isotrim_buf
cload vref 0 4p
rload vref 0 1meg
"""


def loop_tables(env, folder, name, temps, levels, code, vdd, mirror, ratio):
    """Run the mirror, bias, amplifiers and selector at the model's levels, each
    temperature a point of one dc sweep (or one operating point at a single temperature).

    levels holds i1, vb, vt1, vt2 and taps (32 levels, t0 to t31 = vt1) against temps,
    mirror is the netlist's mirror and ratio the mirror ratio n. Returns the loop terms
    as arrays over temperature."""
    folder = pathlib.Path(folder)
    temps = np.atleast_1d(np.asarray(temps, dtype=float))
    taps = np.asarray(levels["taps"], dtype=float).reshape(temps.size, model.TAPS)
    tap_lines = [f"btap{index} t{index}s 0 v={_level(temps, taps[:, index])}\nvmtap{index} t{index} t{index}s 0"
                 for index in range(model.TAPS)]
    text = LOOP.format(header=nominal_header(env), netlist=env["SIGNOFF_NETLIST"],
                       supply=fixture.supply_and_code(code, vdd),
                       vt1=_level(temps, levels["vt1"]), vt2=_level(temps, levels["vt2"]),
                       i1=_level(temps, levels["i1"]), vb=_level(temps, levels["vb"]),
                       taps="\n".join(tap_lines), tap_nodes=" ".join(f"t{index}" for index in range(model.TAPS)))
    units = mirror.mp1 + [mirror.mp2]
    devices = [f"@m.xmirror.{unit.name}.{fixture.PMOS}" for unit in units]
    vectors = ["v(vg)", "i(vmt1)", "i(vmt2)", "v(inn)", "v(inp)", "v(vref)", "v(vtap)"]
    vectors += [f"i(vmtap{index})" for index in range(model.TAPS)]
    vectors += [f"{device}[{field}]" for field in ("id", "gm", "gmbs") for device in devices]
    vectors += [f"v(xmirror.{unit.nodes[2]})" for unit in units]
    if temps.size == 1:
        analysis = f"option temp={temps[0]:g}\nop"
    else:
        step = np.diff(temps)
        if not np.allclose(step, step[0]):
            raise BlockError("loop temperatures must be evenly spaced")
        analysis = f"dc temp {temps[0]:g} {temps[-1]:g} {step[0]:g}"
    run(folder, name, text + control(f"save {' '.join(vectors)}\n{analysis}\nwrdata {name}.dat {' '.join(vectors)}"))
    data = table(folder / f"{name}.dat", temps.size, 1 + len(vectors))[:, 1:]
    vg, mp1, mp2, inn, inp, vref, vtap = data[:, :7].T
    leak = -data[:, 7:7 + model.TAPS]
    count = len(units)
    drain, gm, gmbs, source = (np.abs(data[:, 7 + model.TAPS + count * group:7 + model.TAPS + count * (group + 1)])
                               for group in range(4))

    # The servo must have reached the model's current, and the amplifier a sane offset
    if not np.allclose(mp1, levels["i1"], rtol=1e-4):
        raise BlockError(f"{name}: MP1 carries {mp1.min():.4g} to {mp1.max():.4g} A, not the model's current")
    vos_ea = inn - inp
    if np.any(np.abs(vos_ea) > VOS_LIMIT):
        raise BlockError(f"{name}: the amplifier needs {np.abs(vos_ea).max():.3g} V at its inputs")

    # Each unit's degeneration from its own drop, and how it weighs resistor and threshold errors
    degeneration = (vdd - source) / drain
    if np.any(degeneration <= 0) or np.any(gm <= 0):
        raise BlockError(f"{name}: a mirror unit is off or its degeneration drop is not positive")
    loop_gain = (gm + gmbs) * degeneration
    weight = np.mean(loop_gain / (1.0 + loop_gain), axis=1)
    gm_id = np.mean(gm / (1.0 + loop_gain) / drain, axis=1)
    return {"vg": vg, "mp1": mp1, "mp2": mp2, "vos_ea": vos_ea, "vref": vref, "vtap": vtap, "leak": leak,
            "mirror_error": mp1 / (ratio * mp2) - 1.0, "mirror_weight": weight, "mirror_gm_id": gm_id,
            "degeneration": np.mean(degeneration, axis=1)}
