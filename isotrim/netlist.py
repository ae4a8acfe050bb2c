"""Isotrim netlist reading."""
import pathlib
import re

PNP = "sky130_fd_pr__pnp_05v5_w3p40l3p40"
RESISTOR = "sky130_fd_pr__res_high_po"
# the kit's fixed-width resistors wrap one res_high_po as x0
WRAPPED = re.compile(r"^sky130_fd_pr__res_high_po_\d+p\d+$")
# n+ diffusion: one resistor r0 and a junction to the body at each end
DIFFUSION = "sky130_fd_pr__res_generic_nd"
LADDER_TAPS = 31
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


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
        if is_diffusion(self):
            raise NetlistError(f"{self.name} is a diffusion resistor, which has no head")
        inner = f"{path}.{self.name}" if path else self.name
        if self.model != RESISTOR:
            inner += ".x0"
        return f"r.{inner}.rbody", f"r.{inner}.rhead"

    def diffusion_name(self, path):
        """Return ngspice's name of the resistor of an n+ diffusion unit."""
        if not is_diffusion(self):
            raise NetlistError(f"{self.name} is not a diffusion resistor")
        inner = f"{path}.{self.name}" if path else self.name
        return f"r.{inner}.r0"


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


def is_diffusion(device):
    return device.model == DIFFUSION


def is_resistor(device):
    return device.model == RESISTOR or bool(WRAPPED.match(device.model)) or is_diffusion(device)


def same_units(devices, label):
    """Return the one device that every entry repeats, or stop naming the odd one."""
    if not devices:
        raise NetlistError(f"{label} holds no units")
    odd = [device.name for device in devices if device.call() != devices[0].call()]
    if odd:
        raise NetlistError(f"{label}: {odd[0]} differs from {devices[0].name} ({devices[0].call()})")
    return devices[0]


def strings(devices, start, end):
    """Return every series string of resistors from node start to node end, each in order.

    Every node inside a string joins exactly two of its resistors and nothing else."""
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
    return paths


def string(devices, start, end):
    """Return the resistors of the one series string from node start to node end, in order."""
    paths = strings(devices, start, end)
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
        self.r1p = string(devices, "vt2", "vb")

        # R1 from va up: the diffusion section, then poly below the ladder
        self.r1 = string(devices, "va", "t0")
        self.diffusion = [device for device in self.r1 if is_diffusion(device)]
        self.r1_poly = [device for device in self.r1 if not is_diffusion(device)]
        if self.r1[:len(self.diffusion)] != self.diffusion:
            raise NetlistError("isotrim_array: R1's diffusion units must all sit next to va")

        # Find the n+ string and the poly chain of the taps, both from t0 to vt1
        paths = strings(devices, "t0", "vt1")
        shunts = [path for path in paths if all(is_diffusion(device) for device in path)]
        chains = [path for path in paths if not any(is_diffusion(device) for device in path)]
        mixed = len(paths) - len(shunts) - len(chains)
        if mixed:
            raise NetlistError(f"isotrim_array: {mixed} string from t0 to vt1 mixes n+ and poly units")
        if len(shunts) != 1:
            raise NetlistError(f"isotrim_array: {len(shunts)} n+ strings lie across the ladder from t0 to vt1, not 1")
        if len(chains) != 1:
            raise NetlistError(f"isotrim_array: {len(chains)} poly chains lead from t0 to vt1, not 1")
        self.shunt = shunts[0]
        self.ladder = self._steps(chains[0])

        # One unit of each kind, which the block tables stand for
        self.units = {"core": same_units(self.r2 + self.r1_poly, "R2 and R1's poly units"),
                      "ladder": same_units(sum(self.ladder, []), "the ladder's poly units"),
                      "shunt": same_units(self.shunt, "the ladder's n+ string"),
                      "r1p": same_units(self.r1p, "R1'")}
        if self.diffusion:
            self.units["diffusion"] = same_units(self.diffusion, "R1's diffusion units")

    @staticmethod
    def _steps(chain):
        """Split the poly chain from t0 to vt1 at the taps, which it must pass in order."""
        taps = [f"t{index}" for index in range(1, LADDER_TAPS)] + ["vt1"]
        steps, current, node = [], [], "t0"
        for device in chain:
            node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
            current.append(device)
            if (node.startswith("t") and node[1:].isdigit()) or node == "vt1":
                expected = taps[len(steps)] if len(steps) < len(taps) else None
                if node != expected:
                    raise NetlistError(f"isotrim_array: the ladder's poly chain reaches {node} where {expected}"
                                       " should come next")
                steps.append(current)
                current = []
        if len(steps) != LADDER_TAPS:
            raise NetlistError(f"isotrim_array: the ladder's poly chain holds {len(steps)} steps, not {LADDER_TAPS}")
        if len({len(step) for step in steps}) != 1:
            raise NetlistError("isotrim_array: the ladder steps differ in their unit counts")
        return steps


class Divider:
    """The buffer's feedback divider: top string from sense to fb, bottom from fb to vssa."""

    def __init__(self, ports, devices):
        self.top = string(devices, "sense", "fb")
        self.bottom = string(devices, "fb", "vssa")
        self.unit = same_units(self.top + self.bottom, "the divider")


class Mirror:
    """The PTAT mirror: MP1's units on vt1, MP2 on vt2, each with its source degeneration."""

    def __init__(self, ports, devices):
        # drain, gate, source, bulk
        pmos = [device for device in devices if device.model == PMOS]
        self.mp1 = [device for device in pmos if device.nodes[0] == "vt1"]
        self.mp2 = [device for device in pmos if device.nodes[0] == "vt2"]
        if not self.mp1 or len(self.mp2) != 1:
            raise NetlistError(f"isotrim_mirror: {len(self.mp1)} MP1 units on vt1 and {len(self.mp2)} MP2 on vt2")
        if len({device.nodes[1] for device in self.mp1 + self.mp2}) != 1:
            raise NetlistError("isotrim_mirror: MP1 and MP2 do not share one gate")
        self.mp2 = self.mp2[0]
        self.legs = {device.name: string(devices, "vdda", device.nodes[2]) for device in self.mp1 + [self.mp2]}
        self.unit = same_units(sum(self.legs.values(), []), "the mirror's degeneration")

    @property
    def ratio(self):
        return len(self.mp1)
