"""Isotrim output noise model."""
import math
import pathlib

import numpy as np

from isotrim import blocks, fixture, model, netlist

BOLTZMANN = 1.380649e-23
# points a decade, lowest and highest frequency of the noise bench's own .noise run
BENCH_SWEEP = (20, 10.0, 100e3)
BENCH_BAND = (10.0, 100e3)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"
SELECTOR_LEVELS = 5
# a resistor network must make at least this share of 4kTR
THERMAL_FLOOR = 0.95
# relative current step of the PNP slopes
SLOPE_STEP = 0.02
# both mirror copies must carry the model's branch current this closely; the driven
# copy's gate also carries the amplifier's own offset, 0.2% of current at ss_cold
SERVO_TOLERANCE = 0.01
# seed of the mirror gates, one VSG below vdda
VSG_SEED = 1.2
# sources referred to vtap; the filter resistor's noise is taken at vfilt and the
# buffer's own noise at vref
SOURCES = ("q1", "q2", "r2", "rtap", "mp1", "mp2", "ea", "selector")
LABELS = {"q1": "Q1 VBE", "q2": "Q2 group VBE", "r2": "R2 string", "rtap": "R1 and the ladder at the tap",
          "mp1": "MP1 drain current", "mp2": "MP2 drain current", "ea": "error amplifier, input-referred",
          "selector": "selector switches as 4kT Ron", "filter": "filter resistor", "buffer": "buffer and divider"}
# the bypass gate must rest this close to ground in the macro, or the filter is not in
BYPASS_LOW = 0.3
# current of the filter's DC probe, a few tens of millivolts across its resistor
FILTER_PROBE = 1e-9
# the filter must pass DC this closely
FILTER_DC_TOLERANCE = 0.01
# the sweep must start this far below the filter's corner for its thermal check
FILTER_LOW_SPAN = 10.0


class NoiseError(ValueError):
    pass


def _scalar(value, label, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{label} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise NoiseError(f"{label} is {number}, not finite")
    if positive and number <= 0:
        raise NoiseError(f"{label} is {number:g}, not positive")
    return number


def _density(values, label, count):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{label} is not numeric") from None
    if array.ndim == 0:
        array = np.full(count, float(array))
    if array.shape != (count,):
        raise NoiseError(f"{label} has shape {array.shape}, the frequency grid {count} points")
    bad = np.flatnonzero(~np.isfinite(array) | (array < 0))
    if bad.size:
        raise NoiseError(f"{label} at point {bad[0]} is {array[bad[0]]}, not a density")
    return array


def _grid(values):
    try:
        grid = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("frequencies are not numeric") from None
    if grid.ndim != 1 or grid.size < 2:
        raise NoiseError(f"frequencies need at least two points, got shape {grid.shape}")
    if not np.all(np.isfinite(grid)) or grid[0] <= 0 or np.any(np.diff(grid) <= 0):
        raise NoiseError("frequencies must be finite, positive and rising")
    return grid


def frequencies(sweep):
    """Frequencies of an ngspice 'dec' sweep given as (points a decade, low, high)."""
    try:
        points, low, high = sweep
    except (TypeError, ValueError):
        raise NoiseError(f"sweep {sweep!r} is not (points a decade, low, high)") from None
    if int(points) != points or points < 1 or not 0 < low < high:
        raise NoiseError(f"sweep {sweep!r} is not (points a decade, low, high) with 0 < low < high")
    count = int(math.floor(points * math.log10(high / low) + 1e-6)) + 1
    return low * 10.0 ** (np.arange(count) / points)


def sweep_text(sweep):
    points, low, high = sweep
    return f"dec {int(points)} {low:.6g} {high:.6g}"


def thermal_density(resistance_ohm, temp_c):
    """Thermal noise of a resistance, sqrt(4kTR) in V/rtHz."""
    resistance = _scalar(resistance_ohm, "resistance")
    if resistance < 0:
        raise NoiseError(f"resistance {resistance:g} ohm is negative")
    kelvin = _scalar(temp_c, "temperature") + model.ZERO_C_IN_K
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_c} C lies below absolute zero")
    return math.sqrt(4.0 * BOLTZMANN * kelvin * resistance)


def integrate(freqs, density, low, high):
    """Integrated noise in Vrms of a density in V/rtHz from low to high Hz.

    The power density runs as a power law of frequency between points, as ngspice
    assumes, so a flat or 1/f density integrates exactly."""
    grid = _grid(freqs)
    power = _density(density, "density", grid.size) ** 2
    low, high = _scalar(low, "lowest frequency", True), _scalar(high, "highest frequency", True)
    if not low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    if low < grid[0] * (1 - 1e-9) or high > grid[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the grid, {grid[0]:g} to {grid[-1]:g} Hz")

    total = 0.0
    for start, end, first, last in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        lower, upper = max(start, low), min(end, high)
        if upper <= lower:
            continue

        # Take a straight line where either end is zero, a power law otherwise
        if first == 0 or last == 0:
            rise = (last - first) / (end - start)
            total += (first + rise * (0.5 * (lower + upper) - start)) * (upper - lower)
            continue
        slope = math.log(last / first) / math.log(end / start)
        level = first * (lower / start) ** slope
        if abs(slope + 1) < 1e-9:
            total += level * lower * math.log(upper / lower)
        else:
            total += level * lower * ((upper / lower) ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def selector_path(code):
    """Switch instances that join tap code to the selector's output, level 0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** SELECTOR_LEVELS:
        raise NoiseError(f"code {code!r} is not a whole number from 0 to {2 ** SELECTOR_LEVELS - 1}")
    return [f"xs{level}_{int(code) >> level}" for level in range(SELECTOR_LEVELS)]


def coefficients(r_e1, r_e2, r2, rtap, ratio, loop=1.0):
    """Gain of each source to vtap, V/V, or V/A for the mirror legs.

    The core's equations linearised at the point, with n the mirror ratio, T the core
    loop gain and loop = T / (1 + T):
        i2   = (r_e1 (di_1 - n di_2) + v_q1 - v_q2 - v_R2 - v_ea) / (R2 + r_e2 - n r_e1)
        i1   = n (i2 - di_2) + di_1
        vtap = (r_e1 + Rtap) i1 + v_q1 + v_Rtap
    hold where loop is 1, di_1 being the noise of MP1's units together and di_2 that of
    MP2. Above the loop's bandwidth the sources inside it fade and each mirror leg
    reaches its own branch unchecked."""
    r_e1, r_e2 = _scalar(r_e1, "r_e1", True), _scalar(r_e2, "r_e2", True)
    r2, rtap = _scalar(r2, "R2", True), _scalar(rtap, "Rtap", True)
    ratio = _scalar(ratio, "mirror ratio", True)
    loop = np.asarray(loop, dtype=complex)
    if not np.all(np.isfinite(loop)):
        raise NoiseError("the loop factor is not finite")
    upper = r_e1 + rtap
    lower = r2 + r_e2 - ratio * r_e1
    if lower <= 0:
        raise NoiseError(f"R2 + r_e2 - n r_e1 is {lower:g} ohm, so the loop has no stable point")
    inside = -loop * ratio * upper / lower
    ones = np.ones_like(loop)
    return {"q1": 1 - inside, "q2": inside, "r2": inside, "ea": inside, "rtap": ones, "selector": ones,
            "mp1": upper * (1 + loop * ratio * r_e1 / lower), "mp2": inside * (r2 + r_e2)}


def combine(freqs, sources, gains, filter_gain, filter_noise, buffer_gain, buffer_noise):
    """Return the density at vref and each source's part of it, all in V/rtHz.

    sources maps each of SOURCES to its density, gains to its gain to vtap (complex
    where the loop shapes it), filter_gain is vfilt / vtap and filter_noise the filter
    resistor's own density at vfilt, buffer_gain is vref / vfilt and buffer_noise the
    buffer's own density at vref."""
    grid = _grid(freqs)
    missing = [name for name in SOURCES if name not in sources or name not in gains]
    if missing:
        raise NoiseError(f"no density or gain for {', '.join(missing)}")

    def magnitude(value, label):
        try:
            size = np.abs(np.asarray(value, dtype=complex))
        except (TypeError, ValueError):
            raise NoiseError(f"{label} is not numeric") from None
        return _density(size, label, grid.size)

    carry = magnitude(buffer_gain, "buffer gain")
    through = carry * magnitude(filter_gain, "filter gain")
    parts = {name: through * magnitude(gains[name], f"gain of the {LABELS[name]}")
             * _density(sources[name], f"density of the {LABELS[name]}", grid.size) for name in SOURCES}
    parts["filter"] = carry * _density(filter_noise, "filter density", grid.size)
    parts["buffer"] = _density(buffer_noise, "buffer density", grid.size)
    return np.sqrt(sum(part ** 2 for part in parts.values())), parts


def slope(vbe, current):
    """dVBE/dI of a VBE function at a current, by a central difference."""
    current = _scalar(current, "emitter current", True)
    step = current * SLOPE_STEP
    return (float(vbe(current + step)) - float(vbe(current - step))) / (2 * step)


def unity_gain(freqs, loop_gain):
    """First frequency where |T| falls through 1, or None where it stays on one side."""
    grid = _grid(freqs)
    size = _density(np.abs(np.asarray(loop_gain, dtype=complex)), "loop gain", grid.size)
    falls = np.flatnonzero((size[:-1] >= 1) & (size[1:] < 1))
    if falls.size == 0 or np.any(size[falls[0]:falls[0] + 2] == 0):
        return None
    index = int(falls[0])
    share = math.log(size[index]) / math.log(size[index] / size[index + 1])
    return float(grid[index] * (grid[index + 1] / grid[index]) ** share)


def half_power(freqs, transfer):
    """First frequency where |H| falls through 1/sqrt(2), or None where it does not.

    1/|H|^2 - 1 is interpolated as a power law of frequency, so a single pole lands
    exactly on its corner however sparse the grid."""
    grid = _grid(freqs)
    size = _density(np.abs(np.asarray(transfer, dtype=complex)), "transfer", grid.size)
    if np.any(size == 0):
        return None
    excess = 1.0 / size ** 2 - 1
    falls = np.flatnonzero((excess[:-1] < 1) & (excess[1:] >= 1))
    if falls.size == 0:
        return None
    index = int(falls[0])

    # Where the point before passes everything, take the single-pole corner of the point past
    if excess[index] <= 0:
        return float(grid[index + 1] / math.sqrt(excess[index + 1]))
    power = math.log(excess[index + 1] / excess[index]) / math.log(grid[index + 1] / grid[index])
    return float(grid[index] * excess[index] ** (-1 / power))


def read_filter(noise_path, ac_path, dc_path, freqs, temp_c):
    """The output filter's transfer, own density and values from the tables of its run.

    noise_path holds the .noise output density at vfilt, ac_path the .ac response of
    vfilt to a unit source on in, and dc_path vfilt against the probe current from
    -FILTER_PROBE to FILTER_PROBE in three points."""
    grid = _grid(freqs)
    try:
        density = _table(noise_path, grid, 1)[:, 0]
        response = _table(ac_path, grid, 2)
        probe = blocks.table(dc_path, 3, 2)
    except blocks.BlockError as error:
        raise NoiseError(str(error)) from None
    density = _density(density, f"{pathlib.Path(noise_path).name}: the filter's density", grid.size)
    transfer = response[:, 0] + 1j * response[:, 1]

    # Take the resistance from the probe's sweep
    if not np.allclose(probe[:, 0], [-FILTER_PROBE, 0.0, FILTER_PROBE], rtol=1e-6, atol=FILTER_PROBE * 1e-6):
        raise NoiseError(f"{pathlib.Path(dc_path).name}: the probe currents are {probe[:, 0].tolist()},"
                         f" not -{FILTER_PROBE:g} to {FILTER_PROBE:g} A")
    resistance = (probe[2, 1] - probe[0, 1]) / (2 * FILTER_PROBE)
    if resistance <= 0:
        raise NoiseError(f"{pathlib.Path(dc_path).name}: the filter's resistance comes out as {resistance:.4g} ohm")

    # Find the corner where the transfer falls through 3 dB, lagging
    if abs(abs(transfer[0]) - 1) > FILTER_DC_TOLERANCE:
        raise NoiseError(f"{pathlib.Path(ac_path).name}: the filter passes {abs(transfer[0]):.4f} of the tap at"
                         f" {grid[0]:g} Hz, not 1")
    corner = half_power(grid, transfer)
    if corner is None:
        raise NoiseError(f"{pathlib.Path(ac_path).name}: the filter does not fall through 3 dB from {grid[0]:g} to"
                         f" {grid[-1]:g} Hz, so its bypass may be closed")
    past = min(int(np.searchsorted(grid, corner)), grid.size - 1)
    if not -0.5 * math.pi < np.angle(transfer[past]) < 0:
        raise NoiseError(f"{pathlib.Path(ac_path).name}: the filter's phase at {grid[past]:g} Hz is"
                         f" {math.degrees(np.angle(transfer[past])):.1f} deg, not a lag of a low-pass")
    if grid[0] * FILTER_LOW_SPAN > corner:
        raise NoiseError(f"the sweep starts at {grid[0]:g} Hz, too close to the filter's {corner:.4g} Hz corner"
                         " to check its thermal noise")

    # Check that the resistor makes its thermal noise, carried as the tap is
    thermal = density[0] / (abs(transfer[0]) * thermal_density(resistance, temp_c))
    if thermal < THERMAL_FLOOR:
        raise NoiseError(f"the {LABELS['filter']} makes {thermal:.3f} of its 4kTR noise at {grid[0]:g} Hz; the kit's"
                         " poly resistors must make thermal noise")
    return {"transfer": transfer, "density": density, "resistance": resistance, "corner": corner,
            "capacitance": 1.0 / (2 * math.pi * resistance * corner), "thermal": thermal}


ARRAY = """\
* Isotrim array devices for the noise model
{header}
* Q1 and the Q2 group at the model's branch currents
xq1 0 0 e1 {pnp}
iq1 0 e1 dc {i1:.9g} ac 1
{q2}
iq2 0 e2 dc {i2:.9g} ac 1

* R2 carrying its branch current
{r2}
ir2 0 r2_0 dc {i2:.9g} ac 1

* R1 from Q1's emitter at ground, and the ladder, fed at vt1 as the mirror feeds it
{r1}
{ladder}
{shunt}
irtap 0 n_vt1 dc {i1:.9g} ac 1
"""

LOOP = """\
* Isotrim loop blocks for the noise model
{header}.include {netlist}
.option reltol=1e-5 vntol=1e-8
{supply}

* mirror with its drains held at the core's levels and its gate servoed so that MP1
* carries the model's current. 1 F holds the gate still at every analysed frequency, so
* the legs show their own drain noise. The servo is also met with the gate tens of
* volts above the supply, where drain leakage carries the current, so the gates are
* seeded below vdda.
xmirror vdda 0 vg vt1m vt2m vbn isotrim_mirror
.nodeset v(vg)={gate:.6g} v(eaout)={gate:.6g}
vt1 vt1s 0 dc {vt1:.9g}
vmt1 vt1m vt1s 0
vt2 vt2s 0 dc {vt2:.9g}
vmt2 vt2m vt2s 0
fservo 0 vg vmt1 1
ii1 vg 0 dc {i1:.9g}
cvg vg 0 1
xbias vdda 0 vbn vbp isotrim_bias
hmp1 hmp1 0 vmt1 1
hmp2 hmp2 0 vmt2 1

* amplifier driving a copy of the mirror gates, as it drives vg in the core. Its input
* is servoed through 1 GH so that its output rests at vg, and driven by vdiff through
* 1 F, so above a few microhertz the loop is open and vdiff is v(va) - v(vb).
vinp inp 0 dc {vb:.9g}
eservo servo inp eaout vg 1
lservo servo inn 1e9
cdrive drive inn 1
vdiff drive inp dc 0 ac 1
xea vdda 0 inp inn eaout vbnea vbpea isotrim_ea
xload vdda 0 eaout vl1m vl2m biasload isotrim_mirror
vml1 vl1m vt1s 0
vml2 vl2m vt2s 0
xbiasload vdda 0 biasload biasloadp isotrim_bias
cvgload eaout 0 40f

* The amplifier's biases follow its own output through the mirror's bias leg, as in
* the core, which lowers its gain by a third. They take their level from the still
* mirror through 1 GH, because an operating point that solves them from the
* amplifier's own output fails, and their motion from the driven copy through 1 F.
lbiasn vbn vbnea 1e9
cbiasn biasload vbnea 1
lbiasp vbp vbpea 1e9
cbiasp biasloadp vbpea 1

* selector on the ladder's levels, for the on-resistance of its path
{taps}
xtrimsel vdda 0 pin4 pin3 pin2 pin1 pin0 {tap_nodes} vtapsel isotrim_trimsel
cvtap vtapsel 0 40f

* buffer on an ideal source at the tap's level, as no DC current crosses the filter
vfilt vfilt 0 dc {vtap:.9g} ac 1
xbuf vdda 0 vfilt vref vref vbn vbp vdda isotrim_buf
cvref vref 0 60f
cload vref 0 4p
rload vref 0 1meg
"""

FILTER = """\
* Isotrim output filter for the noise model
{header}.include {netlist}
.option reltol=1e-5 vntol=1e-8
vvdd vdda 0 dc {vdd:.9g}

* filter on an ideal tap with its bypass open, probed at its output
vin vin 0 dc {vtap:.9g} ac 1
vbypass bypass 0 dc 0
xfilter 0 vin vfilt bypass isotrim_filter
iprobe 0 vfilt dc 0

* The buffer's gate loads the filter. Its biases come from the loop run through
* noiseless sources, because the bias block alone has no mirror leg to feed it.
vbn vbn 0 dc {vbn:.9g}
vbp vbp 0 dc {vbp:.9g}
xbuf vdda 0 vfilt vref vref vbn vbp vdda isotrim_buf
cvref vref 0 60f
cload vref 0 4p
rload vref 0 1meg
"""


def _chain(prefix, devices):
    lines = []
    for index, device in enumerate(devices):
        end = f"{prefix}_{index + 1}" if index + 1 < len(devices) else "0"
        lines.append(f"x{prefix}_{index} {prefix}_{index} {end} 0 {device.call()}")
    return "\n".join(lines)


def _network(devices):
    """Instance lines of array resistors on their own nodes, with va and the body at ground."""
    lines = []
    for device in devices:
        ends = ["0" if node in ("va", "vssa") else f"n_{node}" for node in device.nodes[:2]]
        lines.append(f"{device.name} {ends[0]} {ends[1]} 0 {device.call()}")
    return "\n".join(lines)


def tap_resistance(below, steps, shunt, code):
    """Resistance that the network shows at tap code, vt1 fed by a current source: the part
    of R1 below t0 in series with the chain below the tap, which the chain above the tap
    and the shunt lie across."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or not 0 <= code < steps.size + 1:
        raise NoiseError(f"tap {code} lies outside a ladder of {steps.size} steps")
    lower, upper = float(steps[:code].sum()), float(steps[code:].sum()) + _scalar(shunt, "shunt", True)
    return _scalar(below, "R1", True) + lower * upper / (lower + upper)


def _noise_runs(runs, sweep):
    """Control lines of noise runs given as (output, input source, file, vectors)."""
    lines = []
    for index, (output, source, name, vectors) in enumerate(runs):
        lines += [f"noise {output} {source} {sweep_text(sweep)}", f"setplot noise{2 * index + 1}",
                  f"wrdata {name} {vectors}"]
    return lines


def _run(folder, name, text):
    log = blocks.run(folder, name, text)
    if "using klu" in log.lower():
        raise NoiseError(f"{name}.sp ran on KLU, which breaks .noise; the default sparse solver is needed")
    return log


def _table(path, grid, columns):
    data = blocks.table(path, grid.size, 1 + columns)
    if not np.allclose(data[:, 0], grid, rtol=1e-6):
        raise NoiseError(f"{pathlib.Path(path).name}: the frequencies are not those of the sweep")
    return data[:, 1:]


def _spectrum(folder, name, grid, columns):
    return _table(pathlib.Path(folder) / name, grid, columns)


class Estimate:
    """The model's noise at vref on one frequency grid, with the point it came from."""

    def __init__(self, freqs, density, flat_density, parts, point):
        self.frequencies = freqs
        self.density = density
        self.flat_density = flat_density
        self.parts = parts
        self.point = point

    def integrated(self, low, high, flat=False):
        return integrate(self.frequencies, self.flat_density if flat else self.density, low, high)

    def loop_unity(self):
        """Where the core loop gain falls through 1, as ("at", f), or ("above" or "below", the
        sweep's end) where it does not cross inside the sweep."""
        crossing = unity_gain(self.frequencies, self.point["loop_gain"])
        if crossing:
            return "at", crossing
        if abs(self.point["loop_gain"][-1]) >= 1:
            return "above", float(self.frequencies[-1])
        return "below", float(self.frequencies[0])

    def report(self, low, high):
        """Lines that give the point and each source's part of the band."""
        point = self.point
        side, frequency = self.loop_unity()
        where = f"{side} {frequency / 1e3:.1f} kHz" if side == "at" else f"{side} {frequency:g} Hz"
        lines = [f"model point: I1 {point['i1'] * 1e6:.4f} uA, I2 {point['i2'] * 1e6:.4f} uA,"
                 f" r_e1 {point['r_e1'] / 1e3:.3f} kohm, r_e2 {point['r_e2'] / 1e3:.3f} kohm,"
                 f" R2 {point['r2'] / 1e3:.3f} kohm, Rtap {point['rtap'] / 1e3:.3f} kohm, n {point['ratio']},"
                 f" G {point['gain']:.5f}",
                 f"model core loop: unity gain {where}",
                 f"model selector: the {SELECTOR_LEVELS} switches on the path count as resistors of their"
                 f" operating-point on-resistance with 4kTR thermal noise, {point['r_on'] / 1e3:.3f} kohm in all",
                 f"model resistors make {point['r2_thermal']:.3f} (R2) and {point['rtap_thermal']:.3f}"
                 f" (R1 and the ladder, {point['rtap_noise'] / 1e3:.3f} kohm at the tap) of their 4kTR noise",
                 f"model filter: {point['filter_resistance'] / 1e6:.3f} Mohm from its DC probe, corner"
                 f" {point['filter_corner']:.1f} Hz from its .ac run, so {point['filter_capacitance'] * 1e12:.3f} pF"
                 f" in all, and its resistor makes {point['filter_thermal']:.3f} of its 4kTR noise"]
        for name, part in self.parts.items():
            lines.append(f"model {LABELS[name]}: {integrate(self.frequencies, part, low, high) * 1e6:.3f} uVrms"
                         f" from {low:g} to {high:g} Hz")
        return lines


def estimate(env, code, sweep=BENCH_SWEEP):
    """The model's output noise at the corner's supply and temperature, at one code.

    Runs its blocks in env's run folder and raises NoiseError where any step fails."""
    try:
        return _estimate(env, code, sweep)
    except (blocks.BlockError, model.ModelError, netlist.NetlistError) as error:
        raise NoiseError(str(error)) from None


def _estimate(env, code, sweep):
    missing = [key for key in ENVIRONMENT if key not in env]
    if missing:
        raise NoiseError(f"the environment lacks {', '.join(missing)}")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = _scalar(env["SIGNOFF_VDD"], "SIGNOFF_VDD", True)
    temp = _scalar(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    grid = frequencies(sweep)
    array = netlist.Array(*netlist.read(env["SIGNOFF_NETLIST"], "isotrim_array"))
    divider = netlist.Divider(*netlist.read(env["SIGNOFF_NETLIST"], "isotrim_buf"))
    mirror = netlist.Mirror(*netlist.read(env["SIGNOFF_NETLIST"], "isotrim_mirror"))
    _, selector = netlist.read(env["SIGNOFF_NETLIST"], "isotrim_trimsel")
    path = selector_path(code)
    switches = {device.name: device for device in selector}
    missing = [name for name in path if name not in switches or "nfet" not in switches[name].model]
    if missing:
        raise NoiseError(f"isotrim_trimsel has no NMOS switch {missing} on the path of code {code}")

    # Solve the core with ideal amplifiers. Their offsets move the branch currents by a
    # fraction of a percent, which the densities do not notice.
    print(f"noise: model PNP and resistor units at {temp:g} C", flush=True)
    span = (temp, temp, 1)
    pnp = blocks.pnp_tables(env, folder, array, span)
    units, _ = blocks.unit_tables(env, folder, array, divider, mirror, span)
    core = model.Core(pnp, units, mirror.ratio)
    part = model.nominal_part(pnp, model.unit_counts(array, divider))
    solved = core.solve(0, code, part, 0.0, 0.0, 0.0, np.zeros(model.TAPS))
    point = {key: float(np.ravel(solved[key])[0])
             for key in ("i1", "i2", "va", "r2", "r1", "diffusion", "rtap", "shunt", "gain", "vtap")}
    taps = np.ravel(solved["taps"])
    point["rtap_noise"] = tap_resistance(point["r1"] + point["diffusion"], np.ravel(solved["steps"]), point["shunt"],
                                         code)
    r1p = float(units["r1p"].string(np.array([len(array.r1p), len(array.r1p)], dtype=float), 0))
    point["r_e1"] = slope(lambda current: pnp.vbe_q1(0, current, part.q1), point["i1"])
    point["r_e2"] = slope(lambda current: pnp.vbe_q2(0, current, part.q2), point["i2"])

    # Run the array devices alone at the branch currents
    print("noise: model array devices", flush=True)
    tap = "n_vt1" if code == model.LADDER_UNITS else f"n_t{code}"
    deck = ARRAY.format(header=blocks.nominal_header(env), pnp=array.q1[0].call(), i1=point["i1"], i2=point["i2"],
                        q2="\n".join(f"xq2_{index} 0 0 e2 {array.q1[0].call()}" for index in range(model.Q2_UNITS)),
                        r2=_chain("r2", array.r2), r1=_network(array.r1), ladder=_network(sum(array.ladder, [])),
                        shunt=_network(array.shunt))
    runs = [(f"v({node})", source, f"noise_model_{name}.dat", "onoise_spectrum")
            for node, source, name in (("e1", "iq1", "q1"), ("e2", "iq2", "q2"), ("r2_0", "ir2", "r2"),
                                       (tap, "irtap", "rtap"))]
    _run(folder, "noise_model_array", deck + blocks.control("\n".join(_noise_runs(runs, sweep))))
    sources = {name: _spectrum(folder, f"noise_model_{name}.dat", grid, 1)[:, 0] for name in ("q1", "q2", "r2", "rtap")}

    # Check that R2 and the network at the tap make their thermal noise
    for name, resistance in (("r2", point["r2"]), ("rtap", point["rtap_noise"])):
        share = float(np.min(sources[name])) / thermal_density(resistance, temp)
        point[f"{name}_thermal"] = share
        if share < THERMAL_FLOOR:
            raise NoiseError(f"the {LABELS[name]} makes {share:.3f} of its 4kTR noise; the kit's resistors"
                             " must make thermal noise")

    # Run the mirror, amplifier, selector and buffer at the core's levels
    print("noise: model mirror, amplifier, selector and buffer", flush=True)
    deck = LOOP.format(header=blocks.nominal_header(env), netlist=env["SIGNOFF_NETLIST"],
                       supply=fixture.supply_and_code(code, vdd), gate=vdd - VSG_SEED, vt1=taps[-1],
                       vt2=point["va"] + point["i2"] * r1p, i1=point["i1"], vb=point["va"], vtap=point["vtap"],
                       taps="\n".join(f"vtap{index} t{index} 0 dc {level:.9g}" for index, level in enumerate(taps)),
                       tap_nodes=" ".join(f"t{index}" for index in range(model.TAPS)))
    conductances = [f"@m.xtrimsel.{name}.{NMOS}[gds]" for name in path]
    levels = ["v(vg)", "v(eaout)", "i(vmt1)", "i(vml1)", "v(vbn)", "v(vbp)"]
    commands = ["op", f"print {' '.join(levels + conductances)}", f"ac {sweep_text(sweep)}",
                "wrdata noise_model_loop.dat i(vml1)"]
    runs = [("v(hmp1)", "vfilt", "noise_model_mp1.dat", "onoise_spectrum"),
            ("v(hmp2)", "vfilt", "noise_model_mp2.dat", "onoise_spectrum"),
            ("v(eaout)", "vdiff", "noise_model_ea.dat", "inoise_spectrum"),
            ("v(vref)", "vfilt", "noise_model_buffer.dat", "onoise_spectrum inoise_spectrum")]
    log = _run(folder, "noise_model_loop", deck + blocks.control("\n".join(commands + _noise_runs(runs, sweep))))
    values = blocks.printed(log, levels + conductances)

    # Check the copies' operating point
    if not (0 < values["v(vg)"] < vdd and 0 < values["v(eaout)"] < vdd):
        raise NoiseError(f"the mirror gates rest at {values['v(vg)']:.4g} and {values['v(eaout)']:.4g} V,"
                         f" outside the {vdd:g} V supply")
    for name in ("i(vmt1)", "i(vml1)"):
        if abs(values[name] / point["i1"] - 1) > SERVO_TOLERANCE:
            raise NoiseError(f"{name} is {values[name]:.4g} A, not the model's {point['i1']:.4g} A")

    # Count the selector's switches as resistors of their on-resistance with 4kTR noise,
    # because the kit gives a fully-on nfet_g5v0d10v5 a negative or low channel noise
    if any(values[name] <= 0 for name in conductances):
        raise NoiseError(f"a switch on the path of code {code} is not on")
    point["r_on"] = sum(1.0 / values[name] for name in conductances)
    sources["selector"] = np.full(grid.size, thermal_density(point["r_on"], temp))
    for name in ("mp1", "mp2", "ea"):
        sources[name] = _spectrum(folder, f"noise_model_{name}.dat", grid, 1)[:, 0]
    buffer = _spectrum(folder, "noise_model_buffer.dat", grid, 2)
    if np.any(buffer[:, 1] <= 0):
        raise NoiseError("the buffer's noise run gives no gain from vfilt to vref")

    # Run the filter alone on the tap's level with the buffer's gate as its load
    print("noise: model output filter", flush=True)
    if not (0 < values["v(vbn)"] < vdd and 0 < values["v(vbp)"] < vdd):
        raise NoiseError(f"the biases rest at {values['v(vbn)']:.4g} and {values['v(vbp)']:.4g} V,"
                         f" outside the {vdd:g} V supply")
    deck = FILTER.format(header=blocks.nominal_header(env), netlist=env["SIGNOFF_NETLIST"], vdd=vdd,
                         vtap=point["vtap"], vbn=values["v(vbn)"], vbp=values["v(vbp)"])
    commands = [f"noise v(vfilt) vin {sweep_text(sweep)}", "setplot noise1",
                "wrdata noise_model_filter.dat onoise_spectrum", f"ac {sweep_text(sweep)}",
                "wrdata noise_model_filter_ac.dat v(vfilt)",
                f"dc iprobe {-FILTER_PROBE:g} {FILTER_PROBE:g} {FILTER_PROBE:g}",
                "wrdata noise_model_filter_dc.dat v(vfilt)"]
    _run(folder, "noise_model_filter", deck + blocks.control("\n".join(commands)))
    filtered = read_filter(folder / "noise_model_filter.dat", folder / "noise_model_filter_ac.dat",
                           folder / "noise_model_filter_dc.dat", grid, temp)
    for key in ("resistance", "corner", "capacitance", "thermal"):
        point[f"filter_{key}"] = filtered[key]

    # Shape the gains by the core loop gain T = L (R2 + r_e2 - n r_e1) / n, L being i1 per volt
    # at the amplifier
    response = _spectrum(folder, "noise_model_loop.dat", grid, 2)
    transconductance = response[:, 0] + 1j * response[:, 1]
    # An integrating loop lags by about 90 deg at the lowest frequency; an inverted one leads
    if np.angle(transconductance[0]) > 0:
        raise NoiseError("the amplifier and mirror do not close the core loop with negative feedback")
    ratio = core.ratio
    point["ratio"] = ratio
    point["loop_gain"] = transconductance * (point["r2"] + point["r_e2"] - ratio * point["r_e1"]) / ratio
    loop = point["loop_gain"] / (1 + point["loop_gain"])
    shaped = coefficients(point["r_e1"], point["r_e2"], point["r2"], point["rtap"], ratio, loop)
    flat = coefficients(point["r_e1"], point["r_e2"], point["r2"], point["rtap"], ratio)
    density, parts = combine(grid, sources, shaped, filtered["transfer"], filtered["density"],
                             buffer[:, 0] / buffer[:, 1], buffer[:, 0])
    flat_density, _ = combine(grid, sources, flat, filtered["transfer"], filtered["density"], point["gain"],
                              buffer[:, 0])
    return Estimate(grid, density, flat_density, parts, point)
