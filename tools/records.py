#!/usr/bin/env python3
"""Isotrim trimmed yield of model parts."""
import argparse
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isotrim import blocks, measure, model, netlist, trim  # noqa: E402

CONFIG = "signoff/isotrim.toml"
LIMITS = ROOT / "signoff" / "isotrim.limits.toml"
OUT = ROOT / "build" / "records"
DOC = ROOT / "doc" / "records.md"
PARTS = 10_000
SAMPLES = 30
JOBS = 4
# units a kind in the replication deck that measures the kit's unit spreads
COPIES = 200
# fixed seeds: the replication deck's and the draw of the parts
DECK_SEED = 7
PARTS_SEED = 2027
TARGET_V = 1.2
LIMIT_PCT = 0.5
READING_TEMP = 27.0
CONFIDENCE = 0.95
PERCENTILE = 99.0
# mismatch terms taken alone, in the order of the architecture's budget
TERMS = {"pnp_is": "PNP IS", "pnp_xti": "PNP XTI", "pnp_bf": "PNP BF (with ISE, which the card draws with BF)",
         "vos_ea": "ea offset", "mirror": "mirror ratio error (threshold and degeneration)",
         "vos_buf": "buf offset", "divider": "buf divider", "resistors": "resistor ratios of R1, R2 and the ladder"}
# resistor kinds that the replication deck measures: poly with heads, diffusion without
POLY_KINDS = ("core", "ladder", "divider", "degeneration")
DIFFUSION_KINDS = ("diffusion", "shunt")


class RecordError(RuntimeError):
    pass


# Statistics

def _values(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{label} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise RecordError(f"{label} must be a non-empty list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{label} holds a value that is not finite")
    return array


def percentile(values, share, label="values"):
    """The share-th percentile (0 to 100) of finite values, interpolated linearly."""
    array = _values(values, label)
    if not 0 <= share <= 100:
        raise RecordError(f"percentile {share} lies outside 0 to 100")
    return float(np.percentile(array, share))


def yield_pct(deviation_pct, reachable, limit_pct=LIMIT_PCT):
    """Share of parts, in %, that a code reaches and that stay within limit_pct."""
    deviation = _values(deviation_pct, "deviation")
    reachable = np.asarray(reachable)
    if reachable.shape != deviation.shape or reachable.dtype != bool:
        raise RecordError("reachable must be one flag a part")
    return float(np.mean(reachable & (deviation <= limit_pct)) * 100.0)


def _binomial_tail(count, total, probability, upper):
    """P(X >= count) where upper, else P(X <= count), for X binomial(total, probability)."""
    terms = range(count, total + 1) if upper else range(0, count + 1)
    return sum(math.comb(total, k) * probability ** k * (1 - probability) ** (total - k) for k in terms)


def clopper_pearson(count, total, confidence=CONFIDENCE):
    """Exact two-sided interval of a binomial fraction count / total."""
    if isinstance(count, bool) or isinstance(total, bool) or not all(isinstance(value, (int, np.integer))
                                                                      for value in (count, total)):
        raise RecordError(f"count {count!r} and total {total!r} must be whole numbers")
    if total < 1 or not 0 <= count <= total:
        raise RecordError(f"count {count} of {total} is not a fraction")
    if not 0 < confidence < 1:
        raise RecordError(f"confidence {confidence} lies outside 0 to 1")
    tail = (1 - confidence) / 2

    # Each bound by bisection on its tail, which moves monotonically with the fraction
    def bound(upper):
        low, high = 0.0, 1.0
        for _ in range(100):
            middle = 0.5 * (low + high)
            if upper:
                inside = _binomial_tail(count, total, middle, upper=False) > tail
            else:
                inside = _binomial_tail(count, total, middle, upper=True) < tail
            low, high = (middle, high) if inside else (low, middle)
        return 0.5 * (low + high)

    lower = 0.0 if count == 0 else bound(upper=False)
    upper = 1.0 if count == total else bound(upper=True)
    return lower, upper


def largest(figures):
    """Name and value of the largest entry of {name: value}."""
    return _extreme(figures, max)


def smallest(figures):
    """Name and value of the smallest entry of {name: value}."""
    return _extreme(figures, min)


def _extreme(figures, pick):
    if not figures:
        raise RecordError("no figures to compare")
    checked = {name: float(_values([value], str(name))[0]) for name, value in figures.items()}
    name = pick(checked, key=lambda key: checked[key])
    return name, checked[name]


def summary(name, codes, reachable, deviation, tc):
    kept = deviation[reachable]
    if kept.size == 0:
        raise RecordError(f"{name}: no part reaches a code")
    return {"corner": name, "parts": int(codes.size), "out_of_range": int(np.sum(~reachable)),
            "yield_pct": yield_pct(deviation, reachable),
            "failures": int(np.sum(~(reachable & (deviation <= LIMIT_PCT)))),
            "code_min": int(codes[reachable].min()), "code_max": int(codes[reachable].max()),
            "dev_p50": percentile(kept, 50), "dev_p99": percentile(kept, 99), "dev_p999": percentile(kept, 99.9),
            "dev_max": float(kept.max()), "tc_p50": percentile(tc[reachable], 50),
            "tc_p99": percentile(tc[reachable], 99), "tc_max": float(tc[reachable].max()),
            "tc_over_50": int(np.sum(tc[reachable] > 50)), "tc_over_90": int(np.sum(tc[reachable] > 90))}


# Runs

def corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def simulate(bench, arguments, folder, jobs, schematic):
    """Run one bench through signoff sim into its own folder; return its runs' folder."""
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", str(jobs), "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    print("records: " + " ".join(command), flush=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder.parent / f"{folder.name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"signoff sim failed, see {log}")
    return folder / "spec" / bench


def figures(folder, needed):
    """Read the 'name = value' lines that a command bench printed in one run."""
    path = pathlib.Path(folder) / "command.log"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: unreadable value in {line!r}") from None
            if not math.isfinite(values[match.group(1)]):
                raise RecordError(f"{path}: {match.group(1)} is not finite")
    missing = [name for name in needed if name not in values]
    if missing:
        raise RecordError(f"{path} holds no {', '.join(missing)}, so the run failed")
    return values


def sample_runs(folder, count):
    runs = [pathlib.Path(folder) / f"tt_sample_{index}" for index in range(1, count + 1)]
    missing = [run.name for run in runs if not run.is_dir()]
    if missing:
        raise RecordError(f"{folder} lacks the runs {', '.join(missing[:3])}")
    return runs


def unit_spreads(run, work):
    """Measure the kit's spread of each unit term from many copies in one run with mismatch on."""
    header = run / "header.spice"
    cells = run / "cells.spice"
    array = netlist.Array(*netlist.read(cells, "isotrim_array"))
    divider = netlist.Divider(*netlist.read(cells, "isotrim_buf"))
    mirror = netlist.Mirror(*netlist.read(cells, "isotrim_mirror"))
    kinds = blocks.unit_kinds(array, divider, mirror)
    lines = [f"* Isotrim unit spreads\n.include {header}\n.param MC_MM_SWITCH=1\n.option seed={DECK_SEED}"]
    names = {}
    for copy in range(COPIES):
        lines.append(f"xq{copy} 0 0 e{copy} {array.q1[0].call()}\niq{copy} 0 e{copy} dc 1u")
        for kind in POLY_KINDS + DIFFUSION_KINDS:
            device = kinds[kind]
            name = f"x{kind}{copy}"
            lines.append(f"{name} {name}_a 0 0 {device.call()}\ni{name} 0 {name}_a dc 1u")
            copy_device = netlist.Device(name, device.nodes, device.model, device.params, "")
            if kind in DIFFUSION_KINDS:
                names.setdefault(kind, []).append((copy_device.diffusion_name(""),))
            else:
                names.setdefault(kind, []).append(copy_device.resistor_name(""))
    vectors = [f"@{item}[resistance]" for kind in names for pair in names[kind] for item in pair]
    prints = "\n".join(f"print {' '.join(vectors[start:start + 40])}" for start in range(0, len(vectors), 40))
    terms = list(model.PNP_TERMS)
    work.mkdir(parents=True, exist_ok=True)
    log = blocks.run(work, "spreads", "\n".join(lines) + "\n" +
                     blocks.control(f"op\nshowmod q : {' '.join(terms)}\n{prints}"))
    values = blocks.printed(log, vectors)
    units = blocks.showmod(log, terms)
    if len(units) != COPIES:
        raise RecordError(f"the spread run listed {len(units)} PNP units, not {COPIES}")

    # PNP terms as the model counts them, against the copies' own mean
    spreads, pnp = {}, {}
    for term in terms:
        column = np.array([units[f"xq{copy}"][term] for copy in range(COPIES)])
        draws = np.log(column) if term in model.LOG_TERMS else column / np.mean(column) - 1.0
        pnp[term] = draws - np.mean(draws)
        spreads[f"pnp_{term}"] = float(np.std(pnp[term], ddof=1))
    spreads["pnp_is_xti_correlation"] = float(np.corrcoef(pnp["is"], pnp["xti"])[0, 1])

    # Resistor heads and bodies as ratios to their kind's mean
    for kind in names:
        parts = (("body", 0),) if kind in DIFFUSION_KINDS else (("body", 0), ("head", 1))
        for part, index in parts:
            column = np.array([values[f"@{pair[index]}[resistance]"] for pair in names[kind]])
            spreads[f"{kind}_{part}"] = float(np.std(column / np.mean(column), ddof=1))
    return spreads


# Parts

class Draws:
    """Every mismatch term of many parts, each term's deviation from nominal kept apart,
    so that a part can be rebuilt with any set of terms."""

    def __init__(self, spreads, sigmas, counts, legs, degeneration, count, rng):
        self.count = count
        self.counts = counts
        normal = lambda sigma, *shape: rng.normal(0.0, sigma, (count, *shape))  # noqa: E731

        def string(kind, units):
            # deviations of the sums of (head, body) ratios
            return np.stack([normal(spreads[f"{kind}_head"], units).sum(axis=1),
                             normal(spreads[f"{kind}_body"], units).sum(axis=1)], axis=-1)

        self.pnp = {term: (normal(spreads[f"pnp_{term}"]), normal(spreads[f"pnp_{term}"], model.Q2_UNITS))
                    for term in model.PNP_TERMS}
        self.strings = {
            "r2": string("core", counts["r2"]), "r1": string("core", counts["r1"]),
            "diffusion": normal(spreads["diffusion_body"], counts["diffusion"]),
            "ladder": np.stack([string("ladder", counts["ladder"]) for _ in range(model.LADDER_UNITS)], axis=1),
            "shunt": normal(spreads["shunt_body"], counts["shunt"]).sum(axis=1),
            "top": string("divider", counts["top"]), "bottom": string("divider", counts["bottom"])}
        self.offsets = {name: normal(sigma) for name, sigma in sigmas.items()}

        # Each mirror leg's resistance over the nominal leg, then MP1's mean less MP2's
        head, body = degeneration
        ratios = [1.0 + (string("degeneration", units) * (head, body)).sum(axis=-1) / (units * (head + body))
                  for units in legs]
        self.offsets["mirror_resistors"] = model.mirror_resistors(np.stack(ratios[:-1], axis=-1), ratios[-1])

    def part(self, pnp, terms):
        """The model's parts with only the named groups of TERMS drawn."""
        def pick(group, values):
            return values if group in terms else np.zeros_like(values)

        groups = {"is": "pnp_is", "xti": "pnp_xti", "bf": "pnp_bf", "ise": "pnp_bf"}
        q1 = {term: pick(groups[term], self.pnp[term][0]) for term in model.PNP_TERMS}
        q2 = [{term: pick(groups[term], self.pnp[term][1][:, unit]) for term in model.PNP_TERMS}
              for unit in range(model.Q2_UNITS)]
        nominal = model.nominal_part(pnp, self.counts)
        strings = {key: getattr(nominal, key) + pick("divider" if key in ("top", "bottom") else "resistors", values)
                   for key, values in self.strings.items()}
        part = model.Part(q1, q2, strings["r2"], strings["r1"], strings["diffusion"], strings["ladder"],
                          strings["shunt"], nominal.shunt_units, strings["top"], strings["bottom"])
        offsets = {name: pick("mirror" if name.startswith("mirror") else name, values)
                   for name, values in self.offsets.items()}
        return part, offsets


def montecarlo(tables, draws, terms):
    """Trim every part as production does and return its code, reachability, deviation,
    box TC and reading."""
    core = model.Core(tables.pnp, tables.units, tables.ratio)
    part, offsets = draws.part(tables.pnp, terms)

    # Reading at code 16, 27 C, 3.3 V
    reading = core.curve(trim.NOMINAL_CODE, part, tables.reading, offsets=offsets)["vref"][0]
    codes = np.full(draws.count, trim.NOMINAL_CODE)
    reachable = np.ones(draws.count, dtype=bool)
    for index, reading_v in enumerate(reading):
        try:
            codes[index] = trim.trim_code(float(reading_v))
        except trim.TrimError:
            reachable[index] = False

    # Trimmed curves, with the parts that no code reaches left at code 16
    curve = core.curve(codes, part, tables.loop, offsets=offsets)
    vref = curve["vref"].T
    deviation = np.array([measure.deviation_pct(volts, TARGET_V) for volts in vref])
    tc = np.array([measure.box_tc_ppm(tables.loop.temps_c, volts) for volts in vref])
    return codes, reachable, deviation, tc, reading


def nominal_deviation(tables, counts):
    """Deviation of the nominal part as trimmed, in %."""
    core = model.Core(tables.pnp, tables.units, tables.ratio)
    part = model.nominal_part(tables.pnp, counts)
    code = trim.trim_code(float(core.curve(trim.NOMINAL_CODE, part, tables.reading)["vref"][0]))
    return measure.deviation_pct(core.curve(code, part, tables.loop)["vref"], TARGET_V)


# Document

def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def correlation_text(correlation):
    """The sentence on the IS and XTI draws, which the card writes from one mismatch parameter."""
    bound = 3 / math.sqrt(COPIES)
    text = (f"The correlation between a unit's IS and XTI draws is {correlation:+.3f} over the {COPIES} copies. The"
            " card writes both from one mismatch parameter, but ngspice draws that parameter afresh at each use")
    if abs(correlation) < bound:
        return text + (f", so the two are independent in simulation (within ±{bound:.2f}, three sigma of independent"
                       " draws) and are drawn independently here.")
    return text + (f". This run finds them related beyond ±{bound:.2f}, three sigma of independent draws, yet they"
                   " are drawn independently here, as the model bench reads them.")


def write_doc(path, record):
    runs, results, spreads, sigmas = record["runs"], record["results"], record["spreads"], record["sigmas"]
    parts, samples, where = record["parts"], record["samples"], record["where"]
    errors = record["model_errors"]
    lines = ["# Long records from the error model", "",
             "These records trim many parts of the Python error model (isotrim/model.py) at each locked corner,"
             " with the model's tables taken from the model bench at that corner, and set the model's share of"
             " parts outside the window beside that of the transistor samples. They take too long for CI. You"
             f" rerun them with `make records`, which rewrites this file. This record was written on {record['date']}"
             f" from revision {record['revision']} by `{record['command']}`, with {where}. Every figure is the"
             " model's except where a section names the transistors.", "",
             "| Run | Command |", "|---|---|"]
    for label, command in runs.items():
        lines.append(f"| {label} | `{command}` |")

    # Yield
    lines += ["", f"## Trimmed yield of {parts:,} parts", "",
              "The model's tables of tt come from the nominal run of the model bench samples, those of the other"
              f" corners from the model bench corners. Each part draws every term of the spreads below (seed"
              f" {PARTS_SEED} and the corner's place in the list), is read at code 16, 27 C and 3.3 V, is trimmed by the production procedure"
              " (isotrim/trim.py) and is swept from -40 to 125 C at the corner's supply in 5 C steps. Each part is"
              " judged on its own trimmed curve, not on the half-step curves. A part fails when its code falls"
              f" outside 0 to 31 or its deviation from {TARGET_V:.3f} V exceeds {LIMIT_PCT}%. The design aims at"
              " 99.9% or more at every corner.", "",
              "| Corner | Yield | Failures | Codes | Deviation median, 99%, 99.9%, worst | Box TC median, 99%, worst"
              " | Parts over 50 ppm/C |", "|---|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item['corner']} | {item['yield_pct']:.2f}% | {item['failures']}"
                     f" ({item['out_of_range']} out of range) | {item['code_min']} to {item['code_max']}"
                     f" | {item['dev_p50']:.3f}, {item['dev_p99']:.3f}, {item['dev_p999']:.3f},"
                     f" {item['dev_max']:.3f}% | {item['tc_p50']:.1f}, {item['tc_p99']:.1f},"
                     f" {item['tc_max']:.1f} ppm/C | {item['tc_over_50']} |")
    corner, lowest = smallest({item["corner"]: item["yield_pct"] for item in results})
    lines += ["", f"The lowest yield is {lowest:.2f}% at {corner}."]

    # Terms alone
    names = [item["corner"] for item in results]
    lines += ["", "## Each term alone", "",
              f"The same parts are drawn again with one term at a time and every other term at nominal, and"
              f" trimmed and judged in the same way. The table gives the {PERCENTILE:g}th percentile of the"
              " deviation over -40 to 125 C in %. The first row is the nominal part, which carries the"
              " rounding of its own code and its bow. A term that moves the reading across a half step changes"
              " the code, so at a corner whose nominal reading lies near a half step even a small term shows the"
              " next code's deviation.", "",
              "| Term | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    lines.append("| none (nominal part) | " + " | ".join(f"{item['nominal_pct']:.3f}" for item in results) + " |")
    for term, label in TERMS.items():
        cells = [f"{item['terms'][term]:.3f}" + (f" ({item['terms_out'][term]} out of range)"
                                                  if item["terms_out"][term] else "") for item in results]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    term, value = largest(results[names.index("tt")]["terms"])
    lines += ["", f"At tt the term that leaves the largest deviation alone is the {TERMS[term]} ({value:.3f}%)."]

    # Transistor samples
    fraction = record["fraction"]
    lower, upper = fraction["interval"]
    inside = lower <= fraction["model"] <= upper
    lines += ["", "## Model against the transistor samples", "",
              f"The trim bench ran {fraction['samples']} fixed-seed mismatch samples at tt on the transistors, and"
              " each sample's own trimmed curve from -40 to 125 C (vref_dev_actual_pct) is judged against the same"
              f" {LIMIT_PCT}% window. {fraction['outside']} of the {fraction['samples']} samples lie outside it"
              f" ({fraction['outside'] / fraction['samples'] * 100:.1f}%, the worst {fraction['worst'][0]} at"
              f" {fraction['worst'][1]:.3f}%). The exact binomial interval (Clopper-Pearson, {CONFIDENCE:.0%}) of"
              f" that fraction runs from {lower * 100:.1f} to {upper * 100:.1f}%. The model puts"
              f" {fraction['model'] * 100:.2f}% of its {parts:,} parts at tt outside the window, which lies"
              f" {'inside' if inside else 'outside'} that interval.", "",
              f"The model bench ran {samples} fixed-seed mismatch samples at tt, each sample's draws read from its"
              " own transistor run. The largest difference between the model's and the transistors' trimmed"
              f" output is {max(errors):.3f} mV (median {np.median(errors):.3f} mV), against 2 mV."]

    # Spreads
    lines += ["", "## Spreads", "",
              f"The PNP and resistor spreads come from {COPIES} copies of each unit in one run at tt with the"
              f" kit's mismatch on (seed {DECK_SEED}). The offsets and the mirror's threshold term come from the"
              f" in-situ draws of the {samples} model bench samples, less the nominal blocks. The mirror's"
              " degeneration term is drawn from the resistor units of its legs and weighed by the mirror's own"
              " degeneration, as in the model bench.", "",
              "| Term | Sigma |", "|---|---|"]
    for key, value in spreads.items():
        if not key.endswith("correlation"):
            lines.append(f"| {key.replace('_', ' ')} | {value * 100:.3f}% |")
    lines += [f"| ea offset | {sigmas['vos_ea'] * 1e3:.3f} mV |",
              f"| mirror threshold mismatch, MP1's mean less MP2 | {sigmas['mirror_vth'] * 1e3:.3f} mV |",
              f"| buffer offset | {sigmas['vos_buf'] * 1e3:.3f} mV |", "",
              "The kit gives the n+ diffusion resistor no mismatch term, so its units read the same in every"
              " copy (the diffusion and shunt rows above) and its share of the ratio error is not simulated,"
              " here or in the transistor samples.", "",
              correlation_text(spreads["pnp_is_xti_correlation"]), "",
              f"As a check of the drawn spreads, the untrimmed reading at code 16 has a sigma of"
              f" {results[names.index('tt')]['reading_sigma_mv']:.2f} mV over the model's parts at tt, against"
              f" {record['transistors']['reading_sigma_mv']:.2f} mV over the {samples} model bench samples, whose"
              f" codes run from {record['transistors']['codes'][0]} to {record['transistors']['codes'][1]}."]
    path.write_text("\n".join(lines) + "\n")
    print(f"records: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Trimmed yield of model parts at each locked corner.")
    parser.add_argument("--parts", type=int, default=PARTS, help=f"parts a corner (default {PARTS})")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples a bench (default {SAMPLES})")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"cores for signoff sim (default {JOBS})")
    parser.add_argument("--schematic", action="store_true", help="simulate the array's schematic, not its layout")
    parser.add_argument("--no-run", action="store_true", help="use the runs already kept in the output folder")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="folder of the runs (default build/records)")
    parser.add_argument("--doc", type=pathlib.Path, default=DOC, help="record to write (default doc/records.md)")
    arguments = parser.parse_args()
    if arguments.parts < 2 or arguments.samples < 2:
        parser.error("--parts and --samples need at least 2")
    try:
        run(arguments)
    except (RecordError, model.ModelError, blocks.BlockError, netlist.NetlistError, measure.MeasureError) as error:
        sys.exit(f"records: {error}")


def run(arguments):
    out = arguments.out.resolve()
    names = corners()
    if "tt" not in names:
        raise RecordError("the locked corners hold no tt")
    samples = arguments.samples
    folders = {"corners": out / "model_corners", "samples": out / "model_samples", "trim": out / "trim_samples"}
    others = ",".join(name for name in names if name != "tt")
    plans = {"corners": ("model", ["--corner", others, "--samples", "0"]),
             "samples": ("model", ["--corner", "tt", "--samples", str(samples)]),
             "trim": ("trim", ["--corner", "tt", "--samples", str(samples)])}
    option = " --schematic" if arguments.schematic else ""
    commands = {key: f"signoff sim {CONFIG} {bench} {' '.join(extra)}{option}" for key, (bench, extra) in plans.items()}

    # Model bench at every corner and over samples at tt, trim bench over samples at tt
    benches = {}
    for key, (bench, extra) in plans.items():
        if arguments.no_run:
            benches[key] = folders[key] / "spec" / bench
        else:
            benches[key] = simulate(bench, extra, folders[key], arguments.jobs, arguments.schematic)
    runs = {name: benches["samples" if name == "tt" else "corners"] / name for name in names}

    # Offsets and the model's own error over the model bench samples
    model_samples = [figures(folder, ["max_error_mv", "insitu_vos_ea_mv", "insitu_mirror_vth_mv", "insitu_vos_buf_mv",
                                      "vref16_transistors_v", "code"])
                     for folder in sample_runs(benches["samples"], samples)]
    sigmas = {name: float(np.std([item[f"insitu_{name}_mv"] for item in model_samples], ddof=1) * 1e-3)
              for name in ("vos_ea", "mirror_vth", "vos_buf")}

    # The transistors' own fraction outside the window
    deviations = [figures(folder, ["vref_dev_actual_pct"])["vref_dev_actual_pct"]
                  for folder in sample_runs(benches["trim"], samples)]
    outside = int(np.sum(np.array(deviations) > LIMIT_PCT))
    fraction = {"samples": samples, "outside": outside,
                "worst": largest({f"sample {index}": value for index, value in enumerate(deviations, start=1)}),
                "interval": clopper_pearson(outside, samples)}

    # Unit spreads and counts, from the netlist the runs used
    print("records: unit spreads", flush=True)
    spreads = unit_spreads(runs["tt"], out / "spreads")
    cells = runs["tt"] / "cells.spice"
    array = netlist.Array(*netlist.read(cells, "isotrim_array"))
    divider = netlist.Divider(*netlist.read(cells, "isotrim_buf"))
    mirror = netlist.Mirror(*netlist.read(cells, "isotrim_mirror"))
    counts = model.unit_counts(array, divider)
    legs = [len(mirror.legs[device.name]) for device in mirror.mp1 + [mirror.mp2]]

    results = []
    for index, name in enumerate(names):
        tables = model.load(runs[name] / "model_tables.npz")
        row = tables.pnp.index(READING_TEMP)
        degeneration = (tables.units["degeneration"].head[row], tables.units["degeneration"].body[row])
        draws = Draws(spreads, sigmas, counts, legs, degeneration, arguments.parts,
                      np.random.default_rng(PARTS_SEED + index))

        # Every term, then each alone
        print(f"records: {arguments.parts} parts at {name}", flush=True)
        codes, reachable, deviation, tc, reading = montecarlo(tables, draws, set(TERMS))
        item = summary(name, codes, reachable, deviation, tc)
        item["reading_sigma_mv"] = float(np.std(reading, ddof=1) * 1e3)
        item["nominal_pct"] = nominal_deviation(tables, counts)
        item["terms"], item["terms_out"] = {}, {}
        for term in TERMS:
            _, alone_reachable, alone, _, _ = montecarlo(tables, draws, {term})
            item["terms"][term] = percentile(alone[alone_reachable], PERCENTILE, term)
            item["terms_out"][term] = int(np.sum(~alone_reachable))
        results.append(item)
        print(f"records: {name}: yield {item['yield_pct']:.2f}%, worst deviation {item['dev_max']:.3f}%,"
              f" worst box TC {item['tc_max']:.1f} ppm/C", flush=True)

    typical = results[names.index("tt")]
    fraction["model"] = typical["failures"] / typical["parts"]
    sample_codes = [int(item["code"]) for item in model_samples]
    record = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "revision": revision(),
              "command": " ".join(["python3 tools/records.py", *sys.argv[1:]]),
              "where": ("every block as its schematic" if arguments.schematic
                        else "the core array as its extracted layout and every other block as its schematic"),
              "runs": {"model bench, corners": commands["corners"], "model bench, samples": commands["samples"],
                       "trim bench, samples": commands["trim"]},
              "parts": arguments.parts, "samples": samples, "results": results, "spreads": spreads, "sigmas": sigmas,
              "fraction": fraction, "model_errors": [item["max_error_mv"] for item in model_samples],
              "transistors": {"reading_sigma_mv": float(np.std([item["vref16_transistors_v"] for item in model_samples],
                                                               ddof=1) * 1e3),
                              "codes": (min(sample_codes), max(sample_codes))}}
    out.mkdir(parents=True, exist_ok=True)
    (out / "records.json").write_text(json.dumps(record, indent=1))
    write_doc(arguments.doc, record)


if __name__ == "__main__":
    main()
