"""Isotrim netlist reading."""
import pathlib
import re

PNP = "sky130_fd_pr__pnp_05v5_w0p68l0p68"
RESISTOR = "sky130_fd_pr__res_high_po"
# the kit's fixed-width resistors wrap one res_high_po as x0
WRAPPED = re.compile(r"^sky130_fd_pr__res_high_po_\d+p\d+$")
LADDER_TAPS = 31


class NetlistError(ValueError):
    pass


class Device:
    """One instance line: its name, nodes, subcircuit and parameters."""

    def __init__(self, name, nodes, model, params, line):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.line = line

    def call(self):
        """Return the subcircuit and parameter text, to instantiate the same device elsewhere."""
        text = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.model} {text}".strip()

    def resistor_name(self, path):
        """Return ngspice's names of the body and head resistors of a res_high_po unit."""
        inner = f"{path}.{self.name}" if path else self.name
        if self.model != RESISTOR:
            inner += ".x0"
        return f"r.{inner}.rbody", f"r.{inner}.rhead"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Return {name: (ports, [Device])} for every .subckt in a netlist text, names in lower case."""
    result = {}
    current = None
    for line in _logical_lines(text.lower()):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {fields[1]} inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            result[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and fields[0].startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if len(words) < 2:
                raise NetlistError(f"{current}: instance without nodes: {line!r}")
            result[current][1].append(Device(fields[0], words[:-1], words[-1], params, line))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return result


def read(path, name):
    """Return the ports and devices of one subcircuit of a netlist file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None
    found = subcircuits(text)
    if name not in found:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return found[name]


def is_resistor(device):
    return device.model == RESISTOR or bool(WRAPPED.match(device.model))


def string(devices, start, end):
    """Return the resistors of a series string from node start to node end, in order.

    Every node inside the string joins exactly two of its resistors and nothing else, so
    exactly one such path may lead from start to end."""
    resistors = [device for device in devices
                 if is_resistor(device) and device.nodes[0] != device.nodes[1]]
    users = {}
    for device in devices:
        for node in device.nodes[:2] if is_resistor(device) else device.nodes:
            users.setdefault(node, []).append(device)

    def other(device, node):
        return device.nodes[1] if device.nodes[0] == node else device.nodes[0]

    # Follow each resistor that leaves start until end or a branching node
    paths = []
    for first in [device for device in resistors if start in device.nodes[:2]]:
        chain, node = [first], other(first, start)
        while node != end and len(users.get(node, [])) == 2 and len(chain) <= len(resistors):
            device = next(item for item in users[node] if item is not chain[-1])
            if not is_resistor(device):
                break
            chain.append(device)
            node = other(device, node)
        if node == end:
            paths.append(chain)
    if len(paths) != 1:
        raise NetlistError(f"{len(paths)} resistor strings lead from {start} to {end}")
    return paths[0]


class Array:
    """The core array's devices as the core uses them."""

    def __init__(self, ports, devices):
        self.devices = devices
        pnps = [device for device in devices if device.model == PNP]
        if len(pnps) != 9:
            raise NetlistError(f"isotrim_array holds {len(pnps)} PNP units, not 9")
        # collector, base, emitter
        self.q1 = [device for device in pnps if device.nodes[2] == "va"]
        others = {device.nodes[2] for device in pnps if device.nodes[2] != "va"}
        if len(self.q1) != 1 or len(others) != 1:
            raise NetlistError(f"isotrim_array: Q1 units {len(self.q1)}, Q2 emitter nodes {sorted(others)}")
        self.emitter2 = others.pop()
        self.q2 = [device for device in pnps if device.nodes[2] == self.emitter2]
        self.r2 = string(devices, "vb", self.emitter2)
        self.r1 = string(devices, "va", "t0")
        taps = [f"t{index}" for index in range(LADDER_TAPS)] + ["vt1"]
        self.ladder = [string(devices, low, high) for low, high in zip(taps, taps[1:])]
        self.r1p = string(devices, "vt2", "vb")


class Divider:
    """The buffer's feedback divider: top string from sense to fb, bottom from fb to vssa."""

    def __init__(self, ports, devices):
        self.top = string(devices, "sense", "fb")
        self.bottom = string(devices, "fb", "vssa")
