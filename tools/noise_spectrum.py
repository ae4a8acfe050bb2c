#!/usr/bin/env python3
"""Isotrim noise spectrum, transistors against the model."""
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isotrim import blocks, continuation, fixture, noise, trim  # noqa: E402

OUT = ROOT / "build" / "noise_spectrum"
SIGNOFF_OUT = OUT / "signoff"
BENCH_RUN = SIGNOFF_OUT / "spec" / "noise" / "tt"
RUN = OUT / "run"
CSV = ROOT / "build" / "records" / "noise_spectrum.csv"
DOC = ROOT / "doc" / "noise_spectrum.md"
SWEEP = (20, 0.1, 1e6)
BANDS = ((10.0, 100e3), (0.1, 10.0))
DECADES = (0.1, 1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6)
# the breakdown of the transistors' noise by block must add up to its total this closely
BREAKDOWN_TOLERANCE = 0.01
# parts of the macro as the .noise breakdown groups them, with the model's sources for each
PARTS = (("Array PNPs (Q1, Q2 group)", ("q1", "q2")), ("Array resistors and junctions", ("r2", "rtap")),
         ("Mirror", ("mp1", "mp2")), ("Error amplifier", ("ea",)), ("Trim selector", ("selector",)),
         ("Output filter", ("filter",)), ("Buffer and bias", ("buffer",)),
         ("Start-up, sequencer, load and pins", ()))
BLOCKS = {"xmirror": "Mirror", "xea": "Error amplifier", "xtrimsel": "Trim selector", "xfilter": "Output filter",
          "xbuf": "Buffer and bias", "xbias": "Buffer and bias"}
_TOTAL = re.compile(r"^onoise_total[._](\S+) = (\S+)$")
# the output must sit within 10% of 1.2 V, as in the noise bench
VREF_WINDOW = (1.08, 1.32)
BENCH = ["signoff", "sim", "signoff/isotrim.toml", "noise", "--corner", "tt", "--samples", "0", "-j", "1",
         "--out", str(SIGNOFF_OUT.relative_to(ROOT))]


class Failure(RuntimeError):
    pass


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not match:
        raise Failure(f"the noise bench printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise Failure(f"the noise bench printed {name} = {match.group(1)!r}") from None


def corner(header):
    """Supply and temperature of the corner, from signoff's header."""
    text = header.read_text()
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not supply or not temp:
        raise Failure(f"{header} sets no vdd or no temperature")
    return supply.group(1), temp.group(1)


def bench():
    """Run the noise bench at tt through signoff; return its figures and its environment."""
    print("noise_spectrum: " + " ".join(BENCH), flush=True)
    try:
        status = subprocess.run(BENCH, cwd=ROOT).returncode
    except OSError as error:
        raise Failure(f"{BENCH[0]} cannot run ({error.strerror})") from None
    log = BENCH_RUN / "command.log"
    if status != 0 or not log.is_file():
        raise Failure(f"{' '.join(BENCH)} exited with {status}")
    text = log.read_text()
    figures = {name: figure(text, name)
               for name in ("vn_uvrms", "model_vn_uvrms", "model_flat_vn_uvrms", "model_error_pct")}

    # Point the long runs at signoff's header, netlist and .spiceinit, in a folder of their own
    header, cells, init = BENCH_RUN / "header.spice", BENCH_RUN / "cells.spice", SIGNOFF_OUT / "spice"
    for path in (header, cells, init / ".spiceinit"):
        if not path.is_file():
            raise Failure(f"{path} is missing after the bench run")
    if "ngbehavior=hsa" not in (init / ".spiceinit").read_text().replace(" ", ""):
        raise Failure(f"{init / '.spiceinit'} does not set ngbehavior=hsa")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    vdd, temp = corner(header)
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(RUN),
           "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}
    return figures, env, views()


def views():
    """Blocks that the bench ran as extracted layout and as schematic, from its netlists."""
    found = {"layout": [], "schematic": []}
    for path in sorted((SIGNOFF_OUT / "netlists").glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            found["schematic"].append(path.name[:-len(".schematic.spice")])
        elif "extracted" in "".join(path.read_text().splitlines()[:1]):
            found["layout"].append(path.stem)
        else:
            raise Failure(f"{path} is neither a schematic nor an extracted netlist")
    if not found["layout"] and not found["schematic"]:
        raise Failure(f"{SIGNOFF_OUT / 'netlists'} holds no netlist")
    return found


def part_of(device):
    """Part of the macro that a device named in the .noise breakdown belongs to."""
    path = device.split(".")
    if len(path) < 3 or path[1] != "xi":
        return PARTS[-1][0]
    if path[2] == "xarray":
        return PARTS[0][0] if path[0] == "q" else PARTS[1][0]
    return BLOCKS.get(path[2], PARTS[-1][0])


def breakdown(path, total):
    """Integrated noise of each part in Vrms from a .noise summary, and the devices whose
    power came out negative."""
    entries = {}
    for line in path.read_text().splitlines():
        match = _TOTAL.match(line.strip())
        if match:
            try:
                entries[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Failure(f"{path.name}: {line.strip()!r} is not a number") from None
    if not entries:
        raise Failure(f"{path.name} holds no device totals")

    # Keep the devices, whose names the noise mechanisms extend by a dot or an underscore
    mechanisms = {name for name in entries for mark in "._"
                  if mark in name and name.rsplit(mark, 1)[0] in entries}
    power = {name: 0.0 for name, _ in PARTS}
    negative = []
    for name, value in entries.items():
        if name in mechanisms:
            continue
        if math.isnan(value):
            negative.append(name)
            continue
        power[part_of(name)] += value ** 2

    # Check that the parts add up to the run's own total
    summed = math.sqrt(sum(power.values()))
    if not abs(summed / total - 1) <= BREAKDOWN_TOLERANCE:
        raise Failure(f"{path.name}: the devices add up to {summed * 1e6:.3f} uVrms, the run to {total * 1e6:.3f}")
    return {name: math.sqrt(value) for name, value in power.items()}, negative


def transistors(env, grid):
    """Density at vref of the whole macro at code 16 from a solved point, and its
    breakdown by part over the bench's band."""
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    print("noise_spectrum: transistors", flush=True)
    macro = continuation.Macro(RUN, fixture.deck("Isotrim noise spectrum", env), ["v(vref)", "v(xi.bypass)"])
    cards = fixture.supply_and_code(trim.NOMINAL_CODE, vdd, ac=True)
    seed, (vref, bypass) = macro.first("point", temp, cards, fixture.power_up(trim.NOMINAL_CODE, vdd))
    if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
        raise Failure(f"vref {vref:.4f} V at the operating point, the core did not start")
    if bypass > noise.BYPASS_LOW:
        raise Failure(f"the filter's bypass gate rests at {bypass:.3f} V at the operating point")
    log = macro.run("noise", temp, cards, seed,
                    f"noise v(vref) vvdd {noise.sweep_text(SWEEP)}\nsetplot noise1\n"
                    "wrdata transistors.dat onoise_spectrum\nsetplot noise2\n"
                    "let vn = onoise_total*1e6\necho \"vn_uvrms = $&vn\"\n"
                    f"noise v(vref) vvdd {noise.sweep_text(noise.BENCH_SWEEP)} 1\nsetplot noise4\n"
                    "print all > breakdown.txt\nlet vb = onoise_total*1e6\necho \"band_vn_uvrms = $&vb\"")
    if "hs a" not in log:
        raise Failure("the transistors' run did not select the hsa compatibility mode")
    data = blocks.table(RUN / "transistors.dat", grid.size, 2)
    if not np.allclose(data[:, 0], grid, rtol=1e-6):
        raise Failure("the transistors' frequencies are not those of the sweep")
    parts, negative = breakdown(RUN / "breakdown.txt", figure(log, "band_vn_uvrms") * 1e-6)
    return {"density": data[:, 1], "total": figure(log, "vn_uvrms"), "vref": vref, "bypass": bypass,
            "parts": parts, "negative": negative}


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_csv(grid, measured, estimate):
    CSV.parent.mkdir(parents=True, exist_ok=True)
    names = list(estimate.parts)
    lines = [",".join(["frequency_hz", "transistors_v_rthz", "model_v_rthz"]
                      + [f"model_{name}_v_rthz" for name in names])]
    for index, frequency in enumerate(grid):
        values = [frequency, measured[index], estimate.density[index]]
        values += [estimate.parts[name][index] for name in names]
        lines.append(",".join(f"{value:.6e}" for value in values))
    CSV.write_text("\n".join(lines) + "\n")
    print(f"noise_spectrum: wrote {CSV.relative_to(ROOT)}")


def nanovolts(value):
    return f"{value * 1e9:.1f}"


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def write_doc(date, env, views, result, failure):
    where = f"tt, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C" if env else "tt"
    lines = [
        "# Noise spectrum",
        "",
        f"The output noise of Isotrim at the typical corner ({where}), at code {trim.NOMINAL_CODE} with vref loaded"
        f" by 4 pF in parallel with 1 Mohm and the output filter in, from {hertz(SWEEP[1])} to {hertz(SWEEP[2])}"
        f" at {SWEEP[0]} points a decade.",
    ]
    if views:
        kinds = [f"{listing(views['layout'])} as extracted layout"] if views["layout"] else []
        kinds += [f"{listing(views['schematic'])} as schematics"] if views["schematic"] else []
        lines[-1] += f" The blocks are simulated as the bench ran them: {' and '.join(kinds)}."
    lines += [
        "",
        "The transistors' density comes from a .noise run of the whole macro, seeded with its solved operating"
        " point, once the filter's bypass gate has fallen. The model's density comes from isotrim/noise.py: each"
        " block's own .noise density at the model's operating point, carried to vref through the linearised core"
        " equations. The core loop's gain T is measured on the amplifier and mirror alone, and the sources inside"
        " the loop fade as T / (1 + T) above its unity gain. The array's resistors run as the network they form,"
        " R1 from Q1's emitter at ground and the ladder with its n+ unit across it, fed at vt1 by a current source"
        " as the mirror feeds it and read at the tap. The selector's five switches count as resistors of"
        " their operating-point on-resistance with 4kTR thermal noise, because the kit gives a fully-on"
        " nfet_g5v0d10v5 negative or low channel noise.",
        "",
        "The output filter is simulated alone on the tap's level, with its bypass open and the buffer's gate as its"
        " load. Its .ac transfer carries every source of the core from vtap to vfilt, its own .noise density at"
        " vfilt is the resistor's part, and a DC probe of plus and minus"
        f" {noise.FILTER_PROBE * 1e9:g} nA at vfilt gives its resistance. The buffer's own noise is taken with an"
        " ideal source on its gate.",
        "",
        "This file is written by tools/noise_spectrum.py. You rewrite it with `make noise-spectrum`, which also"
        " writes the densities, with each of the model's parts, to build/records/noise_spectrum.csv."
        f" Run of {date}, revision {revision()}:",
        "",
        f"    {' '.join(BENCH)}",
        f"    .noise of the transistors and the model's block runs, {hertz(SWEEP[1])} to {hertz(SWEEP[2])},"
        f" in {RUN.relative_to(ROOT)}",
        "",
        "The long runs use the header, netlist and .spiceinit (ngbehavior=hsa) of that signoff run.",
        "",
    ]
    if failure:
        lines += ["## Failure", "", "The run stopped with this error.", "", f"    {failure}", ""]
    if result:
        lines += result_sections(result)
    DOC.write_text("\n".join(lines))
    print(f"noise_spectrum: wrote {DOC.relative_to(ROOT)}")


def result_sections(result):
    bench, grid, measured, modelled, flat = (result[key] for key in ("bench", "grid", "measured", "modelled",
                                                                        "flat"))
    estimate, point = result["estimate"], result["estimate"].point
    low, high = BANDS[0]
    lines = ["## Integrated noise", "",
             "| Band | Transistors (uVrms) | Model (uVrms) | Model with flat gains (uVrms) |",
             "|---|---|---|---|"]
    for start, end in BANDS:
        values = [noise.integrate(grid, density, start, end) * 1e6 for density in (measured, modelled, flat)]
        lines.append(f"| {hertz(start)} to {hertz(end)} | {values[0]:.2f} | {values[1]:.2f} | {values[2]:.2f} |")
    lines += ["",
              f"The noise bench on the same corner ({hertz(noise.BENCH_SWEEP[1])} to {hertz(noise.BENCH_SWEEP[2])}"
              f" at {noise.BENCH_SWEEP[0]} points a decade) printed vn_uvrms = {bench['vn_uvrms']:g},"
              f" model_vn_uvrms = {bench['model_vn_uvrms']:g}, model_flat_vn_uvrms ="
              f" {bench['model_flat_vn_uvrms']:g} and model_error_pct = {bench['model_error_pct']:g}. ngspice"
              f" integrates the transistors' long run to {result['total']:.2f} uVrms from {hertz(SWEEP[1])} to"
              f" {hertz(SWEEP[2])}.", ""]

    # Parts of the band, transistors by block against the model's sources
    modelled_parts = {name: noise.integrate(grid, part, low, high) for name, part in estimate.parts.items()}
    lines += ["## Sources", "",
              f"The table splits the noise from {hertz(low)} to {hertz(high)} by part of the macro. The"
              " transistors' column comes from a .noise run of the macro with a per-device summary at the noise"
              " bench's points, and the model's from its own sources.", "",
              "| Part | Transistors (uVrms) | Model (uVrms) | Model sources |", "|---|---|---|---|"]
    for name, sources in PARTS:
        measured_part = result["parts"][name] * 1e6
        if sources:
            model_part = math.sqrt(sum(modelled_parts[source] ** 2 for source in sources)) * 1e6
            lines.append(f"| {name} | {measured_part:.2f} | {model_part:.2f} |"
                         f" {', '.join(noise.LABELS[source] for source in sources)} |")
        else:
            lines.append(f"| {name} | {measured_part:.2f} | not modelled | |")
    lines += ["",
              "The bias block reaches vref mainly through the buffer, so its devices are counted with the"
              " buffer's. The model drives the buffer's gate from an ideal source, whereas in the macro the"
              " filter's capacitor holds it, so the model's buffer part reads slightly low above a few kilohertz."]
    if result["negative"]:
        count = len(result["negative"])
        where = listing(sorted({part_of(name).lower() for name in result["negative"]}))
        lines[-1] += (f" The kit gives {'one' if count == 1 else count} device{'s' if count > 1 else ''} of the"
                      f" {where} negative noise"
                      " power, which ngspice prints as nan, and the transistors' column leaves"
                      f" {'them' if count > 1 else 'it'} out.")
    lines.append("")

    # Output filter as its own run measured it
    lines += ["## Output filter", "",
              f"The values come from the model's run of the filter's schematic alone, in {RUN.relative_to(ROOT)}.",
              "",
              "| Value | Figure |", "|---|---|",
              f"| Resistance, DC probe | {point['filter_resistance'] / 1e6:.3f} Mohm |",
              f"| Corner, .ac run | {point['filter_corner']:.1f} Hz |",
              f"| Capacitance, from the two | {point['filter_capacitance'] * 1e12:.3f} pF |",
              f"| Resistor noise against 4kTR at {hertz(grid[0])} | {point['filter_thermal']:.3f} |",
              f"| Part at vref, {hertz(low)} to {hertz(high)} | {modelled_parts['filter'] * 1e6:.2f} uVrms |", ""]

    lines += ["## Densities", "",
              "| Frequency | Transistors (nV/rtHz) | Model (nV/rtHz) | Model / transistors |",
              "|---|---|---|---|"]
    for decade in DECADES:
        index = int(abs(grid / decade - 1).argmin())
        lines.append(f"| {hertz(grid[index])} | {nanovolts(measured[index])} | {nanovolts(modelled[index])} |"
                     f" {modelled[index] / measured[index]:.3f} |")

    # Agreement over the band and above it
    ratio = modelled / measured
    inside, above = ratio[grid <= high], ratio[grid > high]
    flat_ratio = noise.integrate(grid, flat, low, high) / noise.integrate(grid, measured, low, high)
    side, frequency = estimate.loop_unity()
    where = f"{side} {hertz(float(f'{frequency:.3g}') if side == 'at' else frequency)}"
    largest = max(modelled_parts, key=modelled_parts.get)
    lines += ["", "## Agreement", "",
              f"Up to {hertz(high)} the model's density lies within {max(abs(inside - 1)) * 100:.1f}% of the"
              f" transistors', and from there to {hertz(grid[-1])} between {above.min():.2f} and"
              f" {above.max():.2f} times it. The model takes the branches as resistive and leaves out the node"
              " capacitances of the array, the mirror drains and the amplifiers' inputs, which count only above"
              f" the core loop's unity gain. That gain falls through 1 {where} in the model's loop run. Flat gains"
              " carry the sources inside the loop at full gain at every frequency, and with them the model gives"
              f" {flat_ratio:.2f} times the transistors' figure from {hertz(low)} to {hertz(high)}.",
              "",
              f"The model's largest source from {hertz(low)} to {hertz(high)} is the {noise.LABELS[largest]}"
              f" ({modelled_parts[largest] * 1e6:.1f} uVrms). The selector's path counts"
              f" {point['r_on'] / 1e3:.2f} kohm of on-resistance ({modelled_parts['selector'] * 1e6:.1f} uVrms).",
              ""]
    return lines


def main():
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    grid = noise.frequencies(SWEEP)
    env, views, result, failure = None, None, None, None
    try:
        figures, env, views = bench()

        # Empty the run folder of the long runs
        shutil.rmtree(RUN, ignore_errors=True)
        RUN.mkdir(parents=True)
        measured = transistors(env, grid)
        print(f"noise_spectrum: vref {measured['vref']:.6f} V and bypass gate {measured['bypass']:.4f} V at the"
              " operating point", flush=True)
        if not math.isfinite(measured["total"]):
            raise Failure(f"the transistors' integrated noise is {measured['total']}")
        estimate = noise.estimate(env, trim.NOMINAL_CODE, SWEEP)
        result = {"bench": figures, "grid": grid, "measured": measured["density"], "modelled": estimate.density,
                  "flat": estimate.flat_density, "total": measured["total"], "parts": measured["parts"],
                  "negative": measured["negative"], "estimate": estimate}
        write_csv(grid, measured["density"], estimate)
    except (Failure, continuation.SolveError, blocks.BlockError, noise.NoiseError) as error:
        failure = str(error)
        print(f"noise_spectrum: {failure}", file=sys.stderr)

    # Record the run, failures too
    write_doc(date, env, views, result, failure)
    if failure:
        sys.exit(1)
    for low, high in BANDS:
        print(f"noise_spectrum: {low:g} to {high:g} Hz, transistors"
              f" {noise.integrate(grid, result['measured'], low, high) * 1e6:.2f} uVrms, model"
              f" {noise.integrate(grid, result['modelled'], low, high) * 1e6:.2f} uVrms")


if __name__ == "__main__":
    main()
