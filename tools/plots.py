#!/usr/bin/env python3
"""Isotrim datasheet plots."""
import argparse
import collections
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys
import threading

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import numpy as np  # noqa: E402
from matplotlib import pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import array_picture  # noqa: E402
from isotrim import measure  # noqa: E402

CONFIG = "signoff/isotrim.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
GDS = ROOT / "build" / "gds" / "isotrim_array.gds"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red", "ss_hot": "tab:orange",
           "ff_cold": "tab:purple"}
BAND_MV = (1194.0, 1206.0)
TARGET_MV = 1200.0
TRIM_CODES = 32
# two signoff runs at a time, each on one core
SIMULATIONS = 2
DESCRIPTION = "written by tools/plots.py"
TRANSISTORS = "extracted array, schematic blocks"

Run = collections.namedtuple("Run", "bench corner at", defaults=[None])
PRINTING = threading.Lock()


class PlotError(Exception):
    pass


# Run files

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path} is missing") from None
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not a text file") from None


def read_csv(path, names):
    """Return the columns of a comma-separated table whose header is exactly names."""
    lines = read_text(path).splitlines()
    if not lines or [field.strip() for field in lines[0].split(",")] != list(names):
        raise PlotError(f"{path}: the header is not {','.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_wrdata(path, names):
    """Return the sweep and vectors of an ngspice wrdata table."""
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_figure(path, name):
    """Return the one figure printed as 'name = value' in a bench log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", read_text(path), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{path}: {name} is printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {values[0]} is not finite")
    return value


def read_trimsweep(path):
    """Return vref against code from the trimsweep lines of a command log, every code once."""
    found = {}
    for code, volts in re.findall(r"^trimsweep: code\s+(\d+) vref (\S+) V$", read_text(path), re.MULTILINE):
        code = int(code)
        if code in found:
            raise PlotError(f"{path}: code {code} is printed twice")
        try:
            found[code] = float(volts)
        except ValueError:
            raise PlotError(f"{path}: code {code} reads vref {volts!r}, not a number") from None
        if not math.isfinite(found[code]):
            raise PlotError(f"{path}: code {code} reads vref {volts}")
    missing = sorted(set(range(TRIM_CODES)) - set(found))
    extra = sorted(set(found) - set(range(TRIM_CODES)))
    if missing or extra:
        raise PlotError(f"{path}: codes missing {missing}, outside 0 to {TRIM_CODES - 1} {extra}")
    codes = np.arange(TRIM_CODES)
    return codes, np.array([found[code] for code in codes])


def mean_step_mv(volts):
    """Average step between adjacent codes, code 0 to the last code."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 2:
        raise PlotError("the transfer needs at least two codes")
    return (volts[-1] - volts[0]) / (volts.size - 1) * 1e3


def curve(path, *columns, positive=False):
    """Check that the columns hold a curve of at least two points, above zero for log axes."""
    if any(np.size(column) < 2 for column in columns):
        raise PlotError(f"{path}: fewer than two points to draw")
    if positive and any(np.any(np.asarray(column) <= 0) for column in columns):
        raise PlotError(f"{path}: a value at or below zero on a log axis")
    return columns


# Simulations

def out_folder(run):
    return RUNS / run.bench / run.corner


def run_folder(run):
    """The one folder that signoff sim made for this bench and corner."""
    spec = out_folder(run) / "spec" / run.bench
    folders = [path for path in sorted(spec.glob(f"{run.corner}*"))
               if path.is_dir() and (path.name == run.corner or path.name.startswith(f"{run.corner}_"))]
    if len(folders) != 1:
        raise PlotError(f"{spec}: {len(folders)} run folders for {run.corner}, expected one "
                        "(run without --no-run first)")
    return folders[0]


def report(message):
    with PRINTING:
        print(f"plots: {message}", flush=True)


def simulate(run):
    out = out_folder(run)
    log = out.parent / f"{run.corner}.log"
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    if run.at:
        command += ["--at", run.at]
    report(" ".join(command))
    out.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited with {result.returncode} (its output is in {log})")
    report(f"{run.bench} at {run.corner} done")


def simulate_all(runs):
    # Start the longest benches first so the last minutes are not spent on one run
    order = sorted(runs, key=lambda run: run.bench not in ("trim", "model"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        futures = [pool.submit(simulate, run) for run in order]
        try:
            for future in concurrent.futures.as_completed(futures):
                future.result()
        except PlotError:
            for future in futures:
                future.cancel()
            raise


# Drawing

def new_figure(height=3.0):
    return pyplot.subplots(figsize=(5, height), dpi=100)


def save(figure, name):
    path = DOC / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": DESCRIPTION})
    pyplot.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB")


def band(axes):
    for bound in BAND_MV:
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8)


def draw_vref_corners():
    curves = {}
    for corner in CORNERS:
        path = run_folder(Run("trim", corner)) / "curve.csv"
        columns = read_csv(path, ["temp_c", "vref_v"])
        curves[corner] = curve(path, columns["temp_c"], columns["vref_v"])
    figure, axes = new_figure()
    for corner, (temps, volts) in curves.items():
        axes.plot(temps, volts * 1e3, color=COLOURS[corner], linewidth=1.2, label=corner)
    band(axes)
    axes.set_ylim(BAND_MV[0] - 6.0, BAND_MV[1] + 2.0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("Trimmed vref at the five corners, ±0.5% band\n" + TRANSISTORS, fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    axes.grid(linewidth=0.3)
    save(figure, "vref_corners")


def draw_trim_transfer():
    path = run_folder(Run("trimsweep", "tt")) / "command.log"
    codes, volts = read_trimsweep(path)
    figure, axes = new_figure()
    axes.plot(codes, volts * 1e3, color="tab:blue", marker="o", markersize=3, linewidth=0.8)
    axes.axhline(TARGET_MV, color="0.5", linestyle="--", linewidth=0.8)
    axes.text(0.03, 0.92, f"mean step {mean_step_mv(volts):.2f} mV", transform=axes.transAxes, fontsize=8,
              verticalalignment="top")
    axes.set_xlim(-1, TRIM_CODES)
    axes.set_xlabel("trim code")
    axes.set_ylabel("vref (mV)")
    axes.set_title("Trim transfer at 27 C, tt, 3.3 V\n" + TRANSISTORS, fontsize=9)
    axes.grid(linewidth=0.3)
    save(figure, "trim_transfer")


def draw_psrr():
    path = run_folder(Run("psrr", "tt")) / "psrr.dat"
    table = read_wrdata(path, ["rejection_db"])
    frequency, rejection = curve(path, table["sweep"], table["rejection_db"])
    curve(path, frequency, positive=True)
    figure, axes = new_figure()
    axes.semilogx(frequency, rejection, color="tab:blue")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at tt, 3.3 V, 27 C, code 16\n" + TRANSISTORS, fontsize=9)
    axes.grid(which="both", linewidth=0.3)
    save(figure, "psrr")


def draw_noise_density():
    folder = run_folder(Run("noise", "tt"))
    path = folder / "noise.dat"
    table = read_wrdata(path, ["onoise_spectrum"])
    frequency, density = curve(path, table["sweep"], table["onoise_spectrum"], positive=True)
    total = read_figure(folder / "command.log", "vn_uvrms")
    figure, axes = new_figure()
    axes.loglog(frequency, density * 1e9, color="tab:blue")
    axes.text(0.97, 0.92, f"{total:.0f} uVrms, 10 Hz to 100 kHz", transform=axes.transAxes, fontsize=8,
              horizontalalignment="right", verticalalignment="top")
    axes.set_xlabel("frequency (Hz)")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.set_title("Output noise density at tt, 3.3 V, 27 C, code 16\n" + TRANSISTORS, fontsize=9)
    axes.grid(which="both", linewidth=0.3)
    save(figure, "noise_density")


def draw_power_up():
    path = run_folder(Run("settle", "tt", "ramp=10u")) / "settle.dat"
    table = read_wrdata(path, ["vdda", "vref", "bypass", "idd", "injector"])
    time, vdda, vref, bypass = curve(path, table["sweep"], table["vdda"], table["vref"], table["bypass"])
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time * 1e6, vdda, color="0.4", linewidth=1.0, label="vdda")
    top.plot(time * 1e6, bypass, color="tab:orange", linewidth=1.0, label="bypass gate")
    top.plot(time * 1e6, vref, color="tab:blue", linewidth=1.2, label="vref")
    top.set_ylabel("voltage (V)")
    top.set_title("Power-up, 10 us supply ramp to 3.3 V, tt, code 16\n" + TRANSISTORS, fontsize=9)
    top.legend(fontsize=7, loc="center right")

    # Zoom on vref around its final value to show the settling and the bypass step
    final = vref[-1]
    bottom.plot(time * 1e6, (vref - final) * 1e3, color="tab:blue", linewidth=1.0)
    bottom.axhspan(-final, final, color="0.9", linewidth=0)
    bottom.set_ylim(-3.0 * final, 3.0 * final)
    bottom.set_xlim(0, time[-1] * 1e6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("vref - final (mV)", fontsize=7)
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    save(figure, "power_up")


def draw_model_match():
    curves = {}
    for corner in CORNERS:
        path = run_folder(Run("model", corner)) / "model.csv"
        columns = read_csv(path, ["temp_c", "transistors_v", "model_v"])
        curves[corner] = curve(path, columns["temp_c"], columns["transistors_v"], columns["model_v"])
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    for corner, (temps, transistors, model) in curves.items():
        top.plot(temps, transistors * 1e3, color=COLOURS[corner], linewidth=1.2, label=corner)
        top.plot(temps, model * 1e3, color=COLOURS[corner], linewidth=1.0, linestyle=":")
        bottom.plot(temps, (model - transistors) * 1e6, color=COLOURS[corner], linewidth=1.0)
    band(top)
    top.set_ylim(BAND_MV[0] - 6.0, BAND_MV[1] + 2.0)
    top.set_ylabel("vref (mV)")
    top.set_title("Error model (dotted) against the transistors (solid), five corners\n"
                  f"transistors: {TRANSISTORS}", fontsize=9)
    top.legend(fontsize=6, ncol=5, loc="lower center")
    bottom.axhline(0.0, color="0.5", linewidth=0.6)
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("model - transistors (uV)", fontsize=7)
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    save(figure, "model_match")


def draw_array_layout():
    array_picture.draw(GDS, DOC / "array_layout.png", DESCRIPTION)


PICTURES = {
    "vref_corners": ([Run("trim", corner) for corner in CORNERS], draw_vref_corners),
    "trim_transfer": ([Run("trimsweep", "tt")], draw_trim_transfer),
    "psrr": ([Run("psrr", "tt")], draw_psrr),
    "noise_density": ([Run("noise", "tt")], draw_noise_density),
    "power_up": ([Run("settle", "tt", "ramp=10u")], draw_power_up),
    "model_match": ([Run("model", corner) for corner in CORNERS], draw_model_match),
    "array_layout": ([], draw_array_layout),
}


def main():
    parser = argparse.ArgumentParser(description="Run the benches and draw the datasheet pictures into doc/.")
    parser.add_argument("--only", choices=sorted(PICTURES), help="draw this picture alone")
    parser.add_argument("--no-run", action="store_true", help="draw from the run folders already in build/plots")
    arguments = parser.parse_args()
    names = [arguments.only] if arguments.only else list(PICTURES)

    try:
        # Run the benches the pictures need
        if not arguments.no_run:
            runs = [run for name in names for run in PICTURES[name][0]]
            print(f"plots: {len(runs)} runs, {SIMULATIONS} at a time", flush=True)
            simulate_all(runs)

        # Draw every picture from the run folders
        for name in names:
            PICTURES[name][1]()
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
