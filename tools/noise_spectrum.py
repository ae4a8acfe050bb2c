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
    figures = {name: figure(text, name) for name in ("vn_uvrms", "model_vn_uvrms", "model_flat_vn_uvrms")}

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
    return figures, env


def transistors(env, grid):
    """Density at vref of the whole macro at code 16, from a solved point."""
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    print("noise_spectrum: transistors", flush=True)
    macro = continuation.Macro(RUN, fixture.deck("Isotrim noise spectrum", env), ["v(vref)"])
    cards = fixture.supply_and_code(trim.NOMINAL_CODE, vdd, ac=True)
    seed, (vref,) = macro.first("point", temp, cards, fixture.power_up(trim.NOMINAL_CODE, vdd))
    if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
        raise Failure(f"vref {vref:.4f} V at the operating point, the core did not start")
    log = macro.run("noise", temp, cards, seed,
                    f"noise v(vref) vvdd {noise.sweep_text(SWEEP)}\nsetplot noise1\n"
                    "wrdata transistors.dat onoise_spectrum\nsetplot noise2\n"
                    "let vn = onoise_total*1e6\necho \"vn_uvrms = $&vn\"")
    if "hs a" not in log:
        raise Failure("the transistors' run did not select the hsa compatibility mode")
    data = blocks.table(RUN / "transistors.dat", grid.size, 2)
    if not np.allclose(data[:, 0], grid, rtol=1e-6):
        raise Failure("the transistors' frequencies are not those of the sweep")
    return data[:, 1], figure(log, "vn_uvrms"), vref


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_csv(grid, measured, modelled):
    CSV.parent.mkdir(parents=True, exist_ok=True)
    lines = ["frequency_hz,transistors_v_rthz,model_v_rthz"]
    lines += [f"{frequency:.6e},{left:.6e},{right:.6e}" for frequency, left, right in zip(grid, measured, modelled)]
    CSV.write_text("\n".join(lines) + "\n")
    print(f"noise_spectrum: wrote {CSV.relative_to(ROOT)}")


def nanovolts(value):
    return f"{value * 1e9:.1f}"


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def write_doc(date, env, result, failure):
    where = f"tt, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C" if env else "tt"
    lines = [
        "# Noise spectrum",
        "",
        f"The output noise of Isotrim at the typical corner ({where}), at code {trim.NOMINAL_CODE} with vref loaded"
        f" by 4 pF in parallel with 1 Mohm, from {hertz(SWEEP[1])} to {hertz(SWEEP[2])} at {SWEEP[0]} points a"
        " decade. The core array is simulated as its extracted layout and every other block as its schematic.",
        "",
        "The transistors' density comes from a .noise run of the whole macro, seeded with its solved operating"
        " point. The model's density comes from isotrim/noise.py: each block's own .noise density at the model's"
        " operating point, carried to vref through the linearised core equations. The core loop's gain T is"
        " measured on the amplifier and mirror alone, and the sources inside the loop fade as T / (1 + T) above"
        " its unity gain. The selector's five switches count as resistors of their operating-point"
        " on-resistance with 4kTR thermal noise, because the kit gives a fully-on nfet_g5v0d10v5 negative or"
        " low channel noise.",
        "",
        "This file is written by tools/noise_spectrum.py. You rewrite it with `make noise-spectrum`, which also"
        f" writes the densities to build/records/noise_spectrum.csv. Run of {date}, revision {revision()}:",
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
        bench, grid, measured, modelled, flat = (result[key] for key in ("bench", "grid", "measured",
                                                                            "modelled", "flat"))
        lines += ["## Integrated noise", "",
                  "| Band | Transistors (uVrms) | Model (uVrms) | Model with flat gains (uVrms) |",
                  "|---|---|---|---|"]
        for low, high in BANDS:
            values = [noise.integrate(grid, density, low, high) * 1e6 for density in (measured, modelled, flat)]
            lines.append(f"| {hertz(low)} to {hertz(high)} | {values[0]:.2f} | {values[1]:.2f} | {values[2]:.2f} |")
        lines += ["",
                  f"The noise bench on the same corner ({hertz(noise.BENCH_SWEEP[1])} to"
                  f" {hertz(noise.BENCH_SWEEP[2])} at {noise.BENCH_SWEEP[0]} points a decade) printed"
                  f" vn_uvrms = {bench['vn_uvrms']:g}, model_vn_uvrms = {bench['model_vn_uvrms']:g} and"
                  f" model_flat_vn_uvrms = {bench['model_flat_vn_uvrms']:g}. ngspice integrates the transistors'"
                  f" long run to {result['total']:.2f} uVrms from {hertz(SWEEP[1])} to {hertz(SWEEP[2])}.",
                  "", "## Densities", "",
                  "| Frequency | Transistors (nV/rtHz) | Model (nV/rtHz) | Model / transistors |",
                  "|---|---|---|---|"]
        for decade in DECADES:
            index = int(abs(grid / decade - 1).argmin())
            lines.append(f"| {hertz(grid[index])} | {nanovolts(measured[index])} | {nanovolts(modelled[index])} |"
                         f" {modelled[index] / measured[index]:.3f} |")
        ratio = modelled / measured
        inside, above = ratio[grid <= BANDS[0][1]], ratio[grid > BANDS[0][1]]
        low, high = BANDS[0]
        flat_ratio = noise.integrate(grid, flat, low, high) / noise.integrate(grid, measured, low, high)
        estimate = result["estimate"]
        parts = {name: noise.integrate(grid, part, low, high) for name, part in estimate.parts.items()}
        largest = max(parts, key=parts.get)
        lines += ["", "## Agreement", "",
                  f"Up to {hertz(high)} the model's density lies within {max(abs(inside - 1)) * 100:.1f}% of the"
                  f" transistors', and from there to {hertz(grid[-1])} between {above.min():.2f} and"
                  f" {above.max():.2f} times it."
                  " The model takes the branches as resistive and leaves out the node capacitances of the array,"
                  " the mirror drains and the amplifiers' inputs, which count only above the core loop's unity"
                  f" gain. With flat gains the model gives {flat_ratio:.2f} times the transistors' figure from"
                  f" {hertz(low)} to {hertz(high)}, because flat gains carry the sources inside the loop at full"
                  " gain above its unity gain, where the loop no longer holds va at vb.",
                  "",
                  f"The model's largest source from {hertz(low)} to {hertz(high)} is the {noise.LABELS[largest]}"
                  f" ({parts[largest] * 1e6:.1f} uVrms). The selector's path counts"
                  f" {estimate.point['r_on'] / 1e3:.2f} kohm of on-resistance"
                  f" ({parts['selector'] * 1e6:.1f} uVrms).", ""]
    DOC.write_text("\n".join(lines))
    print(f"noise_spectrum: wrote {DOC.relative_to(ROOT)}")


def main():
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    grid = noise.frequencies(SWEEP)
    env, result, failure = None, None, None
    try:
        figures, env = bench()

        # Empty the run folder of the long runs
        shutil.rmtree(RUN, ignore_errors=True)
        RUN.mkdir(parents=True)
        measured, total, vref = transistors(env, grid)
        print(f"noise_spectrum: vref {vref:.6f} V at the operating point", flush=True)
        estimate = noise.estimate(env, trim.NOMINAL_CODE, SWEEP)
        if not math.isfinite(total):
            raise Failure(f"the transistors' integrated noise is {total}")
        result = {"bench": figures, "grid": grid, "measured": measured, "modelled": estimate.density,
                  "flat": estimate.flat_density, "total": total, "estimate": estimate}
        write_csv(grid, measured, estimate.density)
    except (Failure, continuation.SolveError, blocks.BlockError, noise.NoiseError) as error:
        failure = str(error)
        print(f"noise_spectrum: {failure}", file=sys.stderr)

    # Record the run, failures too
    write_doc(date, env, result, failure)
    if failure:
        sys.exit(1)
    for low, high in BANDS:
        print(f"noise_spectrum: {low:g} to {high:g} Hz, transistors"
              f" {noise.integrate(grid, result['measured'], low, high) * 1e6:.2f} uVrms, model"
              f" {noise.integrate(grid, result['modelled'], low, high) * 1e6:.2f} uVrms")


if __name__ == "__main__":
    main()
