#!/usr/bin/env python3
"""Isotrim short benches at the crossings."""
import argparse
import csv
import datetime
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
# The settle bench runs apart, because only it takes the ramp
RUNS = [("short", ["trim", "stability", "psrr"], []), ("settle", ["settle"], ["--at", "ramp=10u"])]
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

# Design aims, tighter than the limits
AIMS = {"function_corners": 0.30, "phase_margin": 55.0, "settling": 40.0}


def crossings():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner for corner in config["corner"] if corner["name"].startswith("x_")]


def rows():
    """Return each row's bound, as (name, 'min' or 'max', limit), from the project's files."""
    bounds = {}
    for name in ("signoff/isotrim.limits.toml", "signoff/isotrim.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            for side in ("min", "max"):
                if side in spec:
                    bounds[spec["name"]] = (side, spec[side], spec.get("unit", ""), spec.get("stretch", False))
    return bounds


def read_values(path):
    if not path.is_file():
        sys.exit(f"crossings: {path} is missing")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"crossings: unreadable value in {path}: {record}")
            # A row run at a ramp or temperature names it after the corner
            where = record["where"].split()[0] if record["where"] else ""
            values.setdefault((record["row"], where), []).append(value)
    return values


def settle_figures(corners):
    """Rows with samples are left out of a run without them, so the settling figures
    are read from each run's own post-processing log."""
    values = {}
    for corner in corners:
        log = OUT / "settle" / "spec" / "settle" / f"{corner['name']}_ramp_10u" / "post.log"
        if not log.is_file():
            continue
        for row, figure in (("settling", "settle_us"), ("settle_end_error", "end_error_pct")):
            match = re.search(rf"^{figure} = (\S+)$", log.read_text(), re.MULTILINE)
            if match:
                try:
                    values[(row, corner["name"])] = [float(match.group(1))]
                except ValueError:
                    sys.exit(f"crossings: unreadable {figure} in {log}")
    return values


def trim_figures(corner):
    log = OUT / "short" / "spec" / "trim" / corner / "command.log"
    figures = {}
    if log.is_file():
        for key in ("code", "v0_v", "step_mv"):
            match = re.search(rf"^{key} = (\S+)$", log.read_text(), re.MULTILINE)
            figures[key] = match.group(1) if match else "missing"
    return figures


def write_doc(corners, values, bounds, commands, status, date):
    names = sorted({row for row, _ in values})
    lines = [
        "# Crossings",
        "",
        "The short benches run at the sixteen corners where the specification's ranges cross:",
        "ss and ff transistors, -40 and 125 C, 3.0 and 3.6 V, and passives (res and cap together) low and high.",
        "The settle bench runs the 10 us ramp without mismatch samples. The core array is simulated as its",
        "extracted layout and every other block as its schematic.",
        "",
        f"This file is written by tools/crossings.py (`make crossings`). Run of {date}:",
        "",
        *[f"    {command}" for command in commands],
        "",
        f"signoff sim exited with {status}.",
        "",
        "## Figures",
        "",
        "Each cell is the worst figure of its row at that crossing. A figure outside its limit is marked MISS,",
        "one outside a stretch row's bound (which gates nothing) is marked over, and one inside its limit",
        "but outside the design aim is marked aim.",
        "",
    ]
    header = ["crossing", "code", "V0 (V)"] + [f"{name} ({bounds[name][2]})" if name in bounds else name
                                              for name in names]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    misses = []
    for corner in corners:
        where = corner["name"]
        trim = trim_figures(where)
        cells = [where, trim.get("code", "missing"), trim.get("v0_v", "missing")]
        for name in names:
            found = values.get((name, where))
            if not found:
                cells.append("missing")
                misses.append(f"{where}: {name} has no figure")
                continue
            side, limit, _, stretch = bounds.get(name, ("max", float("inf"), "", True))
            worst = min(found) if side == "min" else max(found)
            text = f"{worst:.4g}"
            outside = worst < limit if side == "min" else worst > limit
            aim = AIMS.get(name)
            if outside and stretch:
                text += " over (stretch)"
            elif outside:
                text += " MISS"
                misses.append(f"{where}: {name} {worst:.4g} against {side} {limit}")
            elif aim is not None and (worst < aim if side == "min" else worst > aim):
                text += " aim"
            cells.append(text)
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["Every binding row holds at every crossing."]
    lines += ["", "## Aims", "",
              "The design aims are a deviation of at most 0.30%, a phase margin of at least 55 deg and",
              "settling within 40 us.", ""]
    DOC.write_text("\n".join(lines))
    print(f"crossings: wrote {DOC.relative_to(ROOT)}")
    return misses


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at the sixteen crossings.")
    parser.add_argument("-j", type=int, default=8, help="ngspice runs at once (at most 8)")
    parser.add_argument("--write-only", action="store_true",
                        help="rewrite doc/crossings.md from the last run, without simulating")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.j, 8))

    # Run every short bench at every crossing
    corners = crossings()
    if len(corners) != 16:
        sys.exit(f"crossings: {CONFIG} holds {len(corners)} crossings, not 16")
    names = ",".join(corner["name"] for corner in corners)
    record = OUT / "run.json"
    if arguments.write_only:
        if not record.is_file():
            sys.exit(f"crossings: {record} is missing; run without --write-only first")
        last = json.loads(record.read_text())
        values = {}
        for folder, _, _ in RUNS:
            values.update(read_values(OUT / folder / "spec" / "values.csv"))
        values.update(settle_figures(corners))
        misses = write_doc(corners, values, rows(), last["commands"], last["status"], last["date"])
        sys.exit(1 if last["status"] != 0 or misses else 0)

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    statuses, shown, values = [], [], {}
    for folder, benches, extra in RUNS:
        command = ["signoff", "sim", CONFIG, *benches, "--corner", names, "--samples", "0", *extra,
                   "-j", str(jobs), "--out", str((OUT / folder).relative_to(ROOT))]
        print("crossings: " + " ".join(command), flush=True)
        statuses.append(subprocess.run(command, cwd=ROOT).returncode)
        shown.append(" ".join(command).replace(names, "<the sixteen x_ corners>"))
        values.update(read_values(OUT / folder / "spec" / "values.csv"))

    values.update(settle_figures(corners))

    # Record every figure, misses too
    status = max(statuses)
    record.write_text(json.dumps({"date": date, "commands": shown, "status": status}))
    misses = write_doc(corners, values, rows(), shown, status, date)
    if status != 0 or misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
