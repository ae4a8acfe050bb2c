"""Isotrim n+ contacts."""
import math
import pathlib
import re
import sys

from isotrim import continuation

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import array_plan as plan  # noqa: E402

CELL = "isotrim_array"
# Element letters that may stand in the array beside its n+ units
ELEMENTS = set("cdmqrx")
KIT_PARAMETERS = ("sw_rcn", "tc1rcn", "tc2rcn")
MODEL = "isotrim_licon_n"
# The kit's contact cards give tref = 30, a key that ngspice ignores with a warning, so the
# card here sets the same reference temperature as tnom
MODEL_CARD = f".model {MODEL} r tc1={{tc1rcn}} tc2={{tc2rcn}} tnom=30"
RESISTOR_CORNERS = ("nom", "low", "high")
# Each head widens from the body to its licons: the step's spreading as more of the body's
# n+ (the kit's rndiff at the body's width), and the head's own junction to the body
SPREAD = (f"rndiff w={plan.DIFFUSION_W} l={plan.HEAD_SPREAD_SQUARES * plan.DIFFUSION_W:.6g}")
JUNCTION = (f"sky130_fd_pr__diode_pw2nd_05v5 area={plan.HEAD_W * plan.HEAD_L:.6g}"
            f" perim={2 * (plan.HEAD_W + plan.HEAD_L) - plan.DIFFUSION_W:.6g}")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RCN = re.compile(rf"\{{\s*({_NUMBER})\s*\+\s*corner_factor\s*\*\s*({_NUMBER})\s*\}}")


class ContactError(ValueError):
    pass


def logical_lines(text, label):
    """Return (first line number, line) pairs with continuation lines joined to their card.

    As in SPICE, comment and blank lines may stand between a card and its continuations."""
    lines = []
    card = None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if card is None:
                raise ContactError(f"{label}:{number}: a continuation line follows no card")
            first, previous = lines[card]
            lines[card] = (first, f"{previous} {line[1:].strip()}")
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            card = len(lines)
        lines.append((number, line))
    return lines


def resistance(licon):
    """Expression of one contact end: a licon's resistance over a head's effective licons."""
    return f"{{{licon}/{plan.effective_contacts():.6f}}}"


def _unit(tokens, label):
    """Check one n+ instance and return its parameters."""
    if len(tokens) < 5 or tokens[0][0].lower() != "x" or tokens[4] != plan.DIFFUSION \
            or any("=" in token for token in tokens[:5]):
        raise ContactError(f"{label}: unreadable n+ instance {' '.join(tokens)!r}")
    params = {}
    for token in tokens[5:]:
        key, _, value = token.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise ContactError(f"{label}: {token!r} is not a number in {tokens[0]}") from None
        if key.lower() not in ("w", "l") or key.lower() in params or not number > 0 or not math.isfinite(number):
            raise ContactError(f"{label}: {token!r} in {tokens[0]} is no width or length")
        params[key.lower()] = number
    if set(params) != {"w", "l"}:
        raise ContactError(f"{label}: {tokens[0]} lacks its width or length")
    return params


def with_contacts(text, licon="sw_rcn", label="cells"):
    """Return the cells text with a contact resistor at each end of every n+ unit of the
    array, and the names of those units.

    licon is one licon's resistance on n+, the kit's parameter or a number of ohms."""
    lines = text.splitlines()

    # Find the array's definition
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [CELL]]
    if len(starts) != 1:
        raise ContactError(f"{label}: {len(starts)} definitions of {CELL}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].split()[:1] and lines[index].split()[0].lower() in (".ends", ".subckt")]
    if not ends or lines[ends[0]].split()[0].lower() != ".ends":
        raise ContactError(f"{label}:{start + 1}: {CELL} has no .ends of its own")
    end = ends[0]
    body = logical_lines("\n".join(lines[start + 1:end]), label)
    taken = {token for _, line in body for token in line.split() if "=" not in token}

    # Rewrite its n+ units
    written, units = [], []
    for number, line in body:
        where = f"{label}:{start + 1 + number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            written.append(line)
            continue
        if tokens[0][0].lower() not in ELEMENTS:
            raise ContactError(f"{where}: unknown card {line.strip()!r} in {CELL}")
        if "res_generic_nd" not in line.lower():
            written.append(line)
            continue
        _unit(tokens, where)
        name, bottom, top, body = tokens[:4]
        heads = [f"{name}_head_{side}" for side in "ab"]
        ends = [f"{name}_end_{side}" for side in "ab"]
        resistors = [f"r{head}" for head in heads]
        spreads = [f"r{name}_spread_{side}" for side in "ab"]
        junctions = [f"x{name}_junction_{side}" for side in "ab"]
        clash = taken.intersection(heads + ends + resistors + spreads + junctions)
        if clash:
            raise ContactError(f"{where}: {sorted(clash)} already stand in {CELL}")
        units.append(name)
        written.append(" ".join([name, *ends, *tokens[3:]]))
        for outer, head, inner, resistor, spread, junction in zip((bottom, top), heads, ends, resistors, spreads,
                                                                   junctions):
            written.append(f"{resistor} {outer} {head} {MODEL} r={resistance(licon)}")
            written.append(f"{spread} {head} {inner} {SPREAD}")
            written.append(f"{junction} {body} {head} {JUNCTION}")
    if not units:
        raise ContactError(f"{label}: no {plan.DIFFUSION} instance in {CELL}")

    card = [lines[start], MODEL_CARD]
    return "\n".join(lines[:start] + card + written + lines[end:]) + "\n", units


def includes(header):
    """Return the files that a header includes, the header first."""
    header = pathlib.Path(header)
    files = [header]
    try:
        text = header.read_text()
    except OSError as error:
        raise ContactError(f"{header}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise ContactError(f"{header}:{number}: unreadable include {line.strip()!r}")
            path = header.parent / words[1].strip("\"'")
            if not path.is_file():
                raise ContactError(f"{header}:{number}: {path} is missing")
            files.append(path)
    return files


def parameters(path):
    """Return the .param definitions of a SPICE file as expressions, by name."""
    defined = {}
    for _, line in logical_lines(pathlib.Path(path).read_text(), str(path)):
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            pieces = re.split(r"(\w+)\s*=", words[1])
            for name, value in zip(pieces[1::2], pieces[2::2]):
                defined[name.lower()] = value.strip()
    return defined


def kit_parameters(header):
    """Return the kit's contact parameters as the corner's header defines them."""
    defined = {}
    for path in includes(header):
        defined.update(parameters(path))
    missing = [name for name in KIT_PARAMETERS if name not in defined]
    if missing:
        raise ContactError(f"{header}: the included files define no {', '.join(missing)}")
    return {name: defined[name] for name in KIT_PARAMETERS}


def kit_licon_ohm(header):
    """Return the kit's licon resistance on n+ at its nominal, low and high resistor corners."""
    files = includes(header)
    used = [path for path in files if re.fullmatch(r"parameters_res_(nom|low|high)\.spice", path.name)]
    if len(used) != 1:
        raise ContactError(f"{header}: {len(used)} resistor parameter files included, not one")
    factor = parameters(files[0]).get("corner_factor")
    try:
        factor = float(factor)
    except (TypeError, ValueError):
        raise ContactError(f"{header}: corner_factor {factor!r} is not a number") from None
    values = {}
    for corner in RESISTOR_CORNERS:
        path = used[0].with_name(f"parameters_res_{corner}.spice")
        if not path.is_file():
            raise ContactError(f"{path} is missing")
        match = _RCN.match(parameters(path).get("sw_rcn", ""))
        if not match:
            raise ContactError(f"{path}: unreadable sw_rcn")
        values[corner] = float(match[1]) + factor * float(match[2])
    return values


def licon(value, header):
    """Return one licon's resistance for the contact cards: the kit's sw_rcn, or where the
    corner sets a value, that value, which must be one of the kit's corners."""
    if value is None:
        return "sw_rcn"
    try:
        ohm = float(value)
    except ValueError:
        raise ContactError(f"licon resistance {value!r} is not a number") from None
    kit = kit_licon_ohm(header)
    if not any(math.isclose(ohm, known, rel_tol=1e-9) for known in kit.values()):
        raise ContactError(f"licon resistance {value} ohm is none of the kit's {kit}")
    return f"{ohm:g}"


def end_resistance(folder, header, licon_ohm, temp=27.0):
    """Simulate one contact end at a temperature and return its resistance (ohm)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fixture = (f"* Isotrim contact end\n.include {header}\n{MODEL_CARD}\n"
               f"rend end 0 {MODEL} r={resistance(licon_ohm)}\niend 0 end 1\n")
    _, values = continuation.Macro(folder, fixture, ["v(end)"]).solve("end", temp)
    return values[0]


def figures(plain, part, steps, end_ohm, target_v):
    """Return the figures of a part trimmed with contacts, against the same part without.

    plain and part are trimmed parts, steps the code sweep's figures."""
    judged = part.judged(target_v)
    return {
        "code": part.code,
        "code_plain": plain.code,
        "vref16_v": part.vref16,
        "vref16_plain_v": plain.vref16,
        "v0_v": part.zero_tc["v0_v"],
        "v0_plain_v": plain.zero_tc["v0_v"],
        "v0_shift_mv": (part.zero_tc["v0_v"] - plain.zero_tc["v0_v"]) * 1e3,
        "step_mv": part.step * 1e3,
        "step_min_pct": steps["step_min_pct"],
        "step_max_pct": steps["step_max_pct"],
        "span_pct": steps["span_pct"],
        "vref_dev_pct": judged["vref_dev_pct"],
        "tc_box_ppm": judged["tc_box_ppm"],
        "curvature_mv": judged["curvature_mv"],
        "contact_ohm": end_ohm,
    }
