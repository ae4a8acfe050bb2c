#!/usr/bin/env python3
"""Isotrim trimmed yield of 10,000 parts from the error model."""
import argparse
import json
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isotrim import blocks, measure, model, netlist, trim  # noqa: E402

CONFIG = "signoff/isotrim.toml"
LIMITS = ROOT / "signoff" / "isotrim.limits.toml"
RUNS = ROOT / "build" / "signoff" / "isotrim.sim.model" / "spec" / "model"
OUT = ROOT / "build" / "records"
DOC = ROOT / "doc" / "records.md"
PARTS = 10_000
SAMPLES = 30
# units a kind in the replication deck that measures the kit's unit spreads
COPIES = 200
# fixed seeds: the replication deck's and the draw of the parts
DECK_SEED = 7
PARTS_SEED = 2027
TARGET_V = 1.2
LIMIT_PCT = 0.5
READING_TEMP = 27.0


def corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def simulate(arguments, keep):
    """Run the model bench through signoff sim and keep its run folders under build/records."""
    command = ["signoff", "sim", CONFIG, "model", *arguments]
    print("records: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{keep}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"records: signoff sim failed, see {OUT / f'{keep}.log'}")
    for folder in sorted(RUNS.iterdir()):
        target = OUT / "runs" / folder.name
        shutil.rmtree(target, ignore_errors=True)
        shutil.copytree(folder, target, ignore=shutil.ignore_patterns("*.sp", "*.dat", "*.nodes", "*.table"))


def figures(folder):
    """Read the 'name = value' lines that the model bench printed in one run."""
    path = folder / "command.log"
    if not path.is_file():
        sys.exit(f"records: {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"records: {path}: unreadable value in {line!r}")
    if "max_error_mv" not in values:
        sys.exit(f"records: {path} holds no max_error_mv, so the run failed")
    return values


def unit_spreads(folder):
    """Measure the kit's spread of each unit term from many copies in one run with mismatch on."""
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    array = netlist.Array(*netlist.read(cells, "isotrim_array"))
    divider = netlist.Divider(*netlist.read(cells, "isotrim_buf"))
    kinds = {"core": array.r2[0], "ladder": array.ladder[0][0], "divider": divider.top[0]}
    lines = [f"* Isotrim unit spreads\n.include {header}\n.param MC_MM_SWITCH=1\n.option seed={DECK_SEED}"]
    names = {}
    for copy in range(COPIES):
        lines.append(f"xq{copy} 0 0 e{copy} {array.q1[0].call()}\niq{copy} 0 e{copy} dc 1u")
        for kind, device in kinds.items():
            name = f"x{kind}{copy}"
            lines.append(f"{name} {name}_a 0 0 {device.call()}\ni{name} 0 {name}_a dc 1u")
            copy_device = netlist.Device(name, device.nodes, device.model, device.params, "")
            names.setdefault(kind, []).append(copy_device.resistor_name(""))
    vectors = [f"@{item}[resistance]" for kind in kinds for pair in names[kind] for item in pair]
    prints = "\n".join(f"print {' '.join(vectors[start:start + 40])}" for start in range(0, len(vectors), 40))
    terms = list(model.PNP_TERMS)
    work = OUT / "spreads"
    work.mkdir(parents=True, exist_ok=True)
    log = blocks.run(work, "spreads", "\n".join(lines) + "\n" +
                     blocks.control(f"op\nshowmod q : {' '.join(terms)}\n{prints}"))
    values = blocks.printed(log, vectors)
    units = blocks.showmod(log, terms)
    if len(units) != COPIES:
        sys.exit(f"records: the spread run listed {len(units)} PNP units, not {COPIES}")

    # PNP terms as the model counts them, against the copies' own mean
    spreads, pnp = {}, {}
    for term in terms:
        column = np.array([units[f"xq{copy}"][term] for copy in range(COPIES)])
        draws = np.log(column) if term in model.LOG_TERMS else column / np.mean(column) - 1.0
        pnp[term] = draws - np.mean(draws)
        spreads[f"pnp_{term}"] = float(np.std(pnp[term], ddof=1))
    spreads["pnp_is_xti_correlation"] = float(np.corrcoef(pnp["is"], pnp["xti"])[0, 1])

    # Resistor heads and bodies as ratios to their kind's mean
    for kind in kinds:
        for part, index in (("body", 0), ("head", 1)):
            column = np.array([values[f"@{pair[index]}[resistance]"] for pair in names[kind]])
            spreads[f"{kind}_{part}"] = float(np.std(column / np.mean(column), ddof=1))
    return spreads


def draw_parts(pnp, spreads, offsets, count, rng, counts):
    """Draw count parts from every mismatch term: per-unit PNP terms, resistor units, offsets."""
    def unit_terms():
        return {term: rng.normal(0.0, spreads[f"pnp_{term}"], count) for term in model.PNP_TERMS}

    def string(kind, units):
        # sums of the units' (head, body) ratios to nominal
        head = units + rng.normal(0.0, spreads[f"{kind}_head"], (count, units)).sum(axis=1)
        body = units + rng.normal(0.0, spreads[f"{kind}_body"], (count, units)).sum(axis=1)
        return np.column_stack([head, body])

    ladder = np.stack([string("ladder", 1) for _ in range(model.LADDER_UNITS)], axis=1)
    part = model.Part(unit_terms(), [unit_terms() for _ in range(model.Q2_UNITS)], string("core", counts["r2"]),
                      string("core", counts["r1"]), ladder, string("divider", counts["top"]),
                      string("divider", counts["bottom"]))
    drawn = {name: rng.normal(0.0, sigma, count) for name, sigma in offsets.items()}
    return part, drawn


def montecarlo(tables, spreads, offsets, counts, seed):
    """Trim every drawn part as production does and return its code, deviation and box TC."""
    pnp, units, loop, reading = model.load(tables)
    core = model.Core(pnp, units["core"], units["ladder"], units["divider"])
    rng = np.random.default_rng(seed)
    part, drawn = draw_parts(pnp, spreads, offsets, PARTS, rng, counts)

    # Reading at code 16, 27 C, 3.3 V
    point = core.solve(pnp.index(READING_TEMP), trim.NOMINAL_CODE, part,
                       reading.vos_ea[0] + drawn["vos_ea"], reading.mirror_error[0] + drawn["mirror_error"],
                       reading.vos_buf[0] + drawn["vos_buf"], reading.leak_a[0])
    codes = np.full(PARTS, trim.NOMINAL_CODE)
    reachable = np.ones(PARTS, dtype=bool)
    for index, reading_v in enumerate(point["vref"]):
        try:
            codes[index] = trim.trim_code(float(reading_v))
        except trim.TrimError:
            reachable[index] = False

    # Trimmed curves, with the parts that no code reaches left at code 16
    curve = core.curve(codes, part, loop, offsets=drawn)
    vref = curve["vref"].T
    deviation = np.array([measure.deviation_pct(volts, TARGET_V) for volts in vref])
    tc = np.array([measure.box_tc_ppm(loop.temps_c, volts) for volts in vref])
    return codes, reachable, deviation, tc, point["vref"]


def summary(name, codes, reachable, deviation, tc):
    good = reachable & (deviation <= LIMIT_PCT)
    kept = deviation[reachable]
    return {"corner": name, "parts": int(codes.size), "out_of_range": int(np.sum(~reachable)),
            "yield_pct": float(np.mean(good) * 100), "failures": int(np.sum(~good)),
            "code_min": int(codes[reachable].min()), "code_max": int(codes[reachable].max()),
            "dev_p50": float(np.percentile(kept, 50)), "dev_p99": float(np.percentile(kept, 99)),
            "dev_p999": float(np.percentile(kept, 99.9)), "dev_max": float(kept.max()),
            "tc_p50": float(np.percentile(tc[reachable], 50)), "tc_p99": float(np.percentile(tc[reachable], 99)),
            "tc_max": float(tc[reachable].max()), "tc_over_50": int(np.sum(tc[reachable] > 50)),
            "tc_over_90": int(np.sum(tc[reachable] > 90))}


def write_doc(results, spreads, offsets, samples, transistors, command):
    lines = ["# Long records from the error model", "",
             "These records use the Python error model (isotrim/model.py), with its block tables taken from"
             " the model bench at each locked corner. They are too long for CI and are rerun with"
             f" `{command}`, which rewrites this file. Every figure below comes from that run and from the"
             " model, not from the transistors, except where a row says so.", "",
             "## Model against the transistors over mismatch", "",
             f"The model bench ran {len(samples)} fixed-seed mismatch samples at tt, each sample's draws read from"
             " its own transistor run. The largest difference between the model's and the transistors' trimmed"
             f" output is {max(samples):.3f} mV (median {np.median(samples):.3f} mV), against 2 mV.", "",
             "## Spreads", "",
             f"The PNP and resistor spreads come from {COPIES} copies of each unit in one run at tt with the"
             f" kit's mismatch on (seed {DECK_SEED}). The offsets come from the in-situ draws of the"
             f" {len(samples)} samples above, less the nominal blocks.", "",
             "| Term | Sigma |", "|---|---|"]
    for key, value in spreads.items():
        if key.endswith("correlation"):
            continue
        lines.append(f"| {key.replace('_', ' ')} | {value * 100:.3f}% |")
    lines += [f"| ea offset | {offsets['vos_ea'] * 1e3:.3f} mV |",
              f"| mirror error at 27 C | {offsets['mirror_error'] * 100:.3f}% |",
              f"| buffer offset | {offsets['vos_buf'] * 1e3:.3f} mV |", "",
              f"The correlation between a unit's IS and XTI draws is {spreads['pnp_is_xti_correlation']:+.3f}."
              " The card writes both from one mismatch parameter, but ngspice draws that parameter afresh at"
              " each use, so the two are independent in simulation and are drawn independently here.", "",
              "## Trimmed yield of 10,000 parts", "",
              f"Each part draws every term above (seed {PARTS_SEED}), is read at code 16, 27 C and 3.3 V, is"
              " trimmed by the production procedure (isotrim/trim.py) and is swept from -40 to 125 C at the"
              " corner's supply. A part fails when its code falls outside 0 to 31 or its deviation exceeds"
              f" {LIMIT_PCT}%. The mirror draw is scaled with the mirror's gm/ID over temperature, as in the"
              " model bench, and the selector's leakage is taken at code 16 for every code.", "",
              "| Corner | Yield | Failures | Codes | Deviation median, 99%, 99.9%, worst | Box TC median, 99%, worst"
              " | Parts over 50 ppm/C |",
              "|---|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item['corner']} | {item['yield_pct']:.2f}% | {item['failures']}"
                     f" ({item['out_of_range']} out of range) | {item['code_min']} to {item['code_max']}"
                     f" | {item['dev_p50']:.3f}, {item['dev_p99']:.3f}, {item['dev_p999']:.3f},"
                     f" {item['dev_max']:.3f}% | {item['tc_p50']:.1f}, {item['tc_p99']:.1f},"
                     f" {item['tc_max']:.1f} ppm/C | {item['tc_over_50']} |")
    typical = results[0]
    lines += ["", f"As a check of the drawn spreads, the untrimmed reading at code 16 has a sigma of"
              f" {typical['reading_sigma_mv']:.2f} mV over the model's parts at {typical['corner']}, against"
              f" {transistors['reading_sigma_mv']:.2f} mV over the {len(samples)} transistor samples, whose codes run"
              f" from {transistors['codes'][0]} to {transistors['codes'][1]}."]
    DOC.write_text("\n".join(lines) + "\n")
    print(f"records: wrote {DOC}")


def main():
    parser = argparse.ArgumentParser(description="Trimmed yield of 10,000 model parts at each locked corner.")
    parser.add_argument("--no-run", action="store_true", help="use the runs already kept in build/records")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    names = corners()

    # Model bench at every corner, then its mismatch samples at tt
    if not arguments.no_run:
        shutil.rmtree(OUT / "runs", ignore_errors=True)
        simulate(["--corner", ",".join(name for name in names if name != "tt"), "--samples", "0"], "corners")
        simulate(["--corner", "tt", "--samples", str(SAMPLES)], "samples")

    # Offsets and the model's own error over the samples
    runs = OUT / "runs"
    samples = [figures(runs / f"tt_sample_{index}") for index in range(1, SAMPLES + 1)]
    offsets = {"vos_ea": np.std([item["insitu_vos_ea_mv"] for item in samples], ddof=1) * 1e-3,
               "mirror_error": np.std([item["insitu_mirror_error_pct"] for item in samples], ddof=1) * 1e-2,
               "vos_buf": np.std([item["insitu_vos_buf_mv"] for item in samples], ddof=1) * 1e-3}
    print("records: unit spreads", flush=True)
    spreads = unit_spreads(runs / "tt")

    # Unit counts of the strings, from the netlist the runs used
    cells = runs / "tt" / "cells.spice"
    array = netlist.Array(*netlist.read(cells, "isotrim_array"))
    divider = netlist.Divider(*netlist.read(cells, "isotrim_buf"))
    counts = {"r2": len(array.r2), "r1": len(array.r1), "top": len(divider.top), "bottom": len(divider.bottom)}

    results = []
    for index, name in enumerate(names):
        print(f"records: {PARTS} parts at {name}", flush=True)
        codes, reachable, deviation, tc, reading = montecarlo(runs / name / "model_tables.npz", spreads, offsets,
                                                              counts, PARTS_SEED + index)
        results.append(summary(name, codes, reachable, deviation, tc))
        results[-1]["reading_sigma_mv"] = float(np.std(reading, ddof=1) * 1e3)
        print(f"records: {name}: yield {results[-1]['yield_pct']:.2f}%, worst deviation"
              f" {results[-1]['dev_max']:.3f}%, worst box TC {results[-1]['tc_max']:.1f} ppm/C", flush=True)
    (OUT / "records.json").write_text(json.dumps({"results": results, "spreads": spreads,
                                                  "offsets": offsets}, indent=1))
    transistors = {"reading_sigma_mv": float(np.std([item["vref16_transistors_v"] for item in samples], ddof=1) * 1e3),
                   "codes": (int(min(item["code"] for item in samples)), int(max(item["code"] for item in samples)))}
    write_doc(results, spreads, offsets, [item["max_error_mv"] for item in samples], transistors, "make records")


if __name__ == "__main__":
    main()
