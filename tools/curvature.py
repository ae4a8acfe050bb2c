#!/usr/bin/env python3
"""Isotrim curvature runs."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import array_plan as plan  # noqa: E402

sys.path.insert(0, str(ROOT))
from isotrim import trim  # noqa: E402

CONFIG = "tools/curvature.toml"
OUT = ROOT / "build" / "curvature"
DOC = ROOT / "doc" / "curvature.md"
CORNERS = ["tt"] + [f"c_{process}_{res}" for process in ("tt", "ss", "ff") for res in ("high", "low")]
FIGURES = ["code", "vref16_v", "v0_v", "bow_mv", "curvature_mv", "step_mv", "vref_dev_actual_pct"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = pathlib.Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "continuous"
UNITS = {
    "diffusion": f"{plan.DIFFUSION} w={plan.DIFFUSION_W} l={plan.DIFFUSION_L}",
    "poly": f"sky130_fd_pr__res_high_po w={plan.UNIT_W} l={plan.UNIT_L}",
    "shunt": f"{plan.DIFFUSION} w={plan.DIFFUSION_W} l={plan.SHUNT_L}",
    "ladder_poly": f"sky130_fd_pr__res_high_po w={plan.LADDER_W} l={plan.LADDER_L}",
}
# Contacts bench at tt with the kit's low and high licon resistance, the sheets typical
CONTACT_CORNERS = {"c_tt_licon_low": "low", "c_tt_licon_high": "high"}
CONTACT_FIGURES = ["code", "v0_v", "v0_plain_v", "v0_shift_mv", "step_mv", "step_min_pct", "step_max_pct",
                   "curvature_mv", "vref_dev_pct", "contact_ohm"]
TEMPS = (-40, 27, 125)
CODE = 16
# Branch 1 near 7.5 uA; va sits near 0.50 V at 125 C and t0 near 0.95 V, and the ladder's
# n+ string carries 70% of the ladder current
LEAK_CURRENT_A = 7.5e-6
LEAK_BOTTOM_V = 0.50
LEAK_SHUNT_A = 0.7 * LEAK_CURRENT_A
LEAK_SHUNT_V = 0.95
SEEDS = range(1, 41)
# Sheets whose process statistics the kit states as relative sigmas
SHEETS = {"sw_rdn": "120.0", "sw_sky130_fd_pr__res_high_po_rs": "325.0", "sw_poly_head_res": "1.0"}


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"curvature: ngspice failed on {folder / name}.sp, see its log")
    return result.stdout


def values(text, names, where):
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
        if not match:
            sys.exit(f"curvature: {name} missing in {where}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            sys.exit(f"curvature: unreadable {name} in {where}")
    return found


def run_folder(corner, bench="trim"):
    return OUT / bench / corner / "spec" / bench / corner


def bench_runs(bench, corners, figures, again):
    for corner in corners:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "--samples", "0",
                   "--out", str(OUT / bench / corner)]
        if again:
            print(f"curvature: {bench} bench at {corner}", flush=True)
            if subprocess.run(command, cwd=ROOT, capture_output=True).returncode != 0:
                sys.exit(f"curvature: {bench} bench failed at {corner}")
        log = run_folder(corner, bench) / "command.log"
        if not log.is_file():
            sys.exit(f"curvature: {log} is missing")
        yield corner, values(log.read_text(), figures, log)


def resistances(corner):
    """Each unit's resistance at -40, 27 and 125 C at the corner's sheets."""
    header = (run_folder(corner) / "header.spice").read_text()
    lines = ["* unit resistances", header]
    for name, unit in UNITS.items():
        lines += [f"v{name} n{name} 0 1", f"x{name} n{name} 0 0 {unit}"]
    prints = " ".join(f"1/(-i(v{name}))" for name in UNITS)
    lines += [".control", "set num_threads=1"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op", f"print {prints}"]
    lines += [".endc", ".end"]
    text = ngspice(OUT / "units" / corner, "units", "\n".join(lines) + "\n")
    numbers = [float(value) for value in re.findall(r"^1/\(-i\(v\w+\)\) = (\S+)", text, re.MULTILINE)]
    if len(numbers) != len(UNITS) * len(TEMPS):
        sys.exit(f"curvature: {len(numbers)} resistances read at {corner}")
    table = np.array(numbers).reshape(len(TEMPS), len(UNITS))
    return {name: table[:, index] for index, name in enumerate(UNITS)}


def section_share(units):
    """Diffusion share of R1 below tap 16 at 27 C, and the TCs of that R1 and of R2.

    Tap 16 takes 16/31 of the ladder, the poly chain in parallel with the n+ string, and the
    n+ string's share of it follows the share of the ladder current that it carries."""
    chain = plan.LADDER_UNITS * units["ladder_poly"]
    string = plan.SHUNT_UNITS * units["shunt"]
    ladder = CODE / plan.LADDER_UNITS * chain * string / (chain + string)
    diffusion = plan.DIFFUSION_UNITS * units["diffusion"] + ladder * chain / (chain + string)
    r1 = plan.DIFFUSION_UNITS * units["diffusion"] + plan.R1_POLY_UNITS * units["poly"] + ladder
    r2 = plan.R2_UNITS * units["poly"]
    span = TEMPS[-1] - TEMPS[0]
    return {"share": diffusion[1] / r1[1], "tc_r1": (r1[-1] - r1[0]) / r1[1] / span,
            "tc_r2": (r2[-1] - r2[0]) / r2[1] / span, "tc_k": (r1[-1] / r2[-1] - r1[0] / r2[0]) / (r1[1] / r2[1]) / span}


def leakage(units, count, current, bottom):
    """Current lost to the substrate at 125 C, tt, from a string of n+ units carrying
    `current` down to `bottom` volts."""
    header = (run_folder("tt") / "header.spice").read_text()
    lines = ["* diffusion leakage", header, f"itop 0 n{count} {current}", f"vbottom n0 0 {bottom}"]
    for index in range(count):
        lines.append(f"x{index} n{index} n{index + 1} 0 {UNITS[units]}")
    lines += [".control", "set num_threads=1", "option temp=125", "op",
              f"let leak = {current} - i(vbottom)", "print leak", ".endc", ".end"]
    text = ngspice(OUT / "leakage" / units, "leakage", "\n".join(lines) + "\n")
    return values(text, ["leak"], f"the leakage run of the {units} units")["leak"]


def process_deck(seed, hold_diffusion):
    """The tt trim deck at code 16 and 27 C with the kit's process statistics drawn."""
    folder = run_folder("tt")
    header = (folder / "header.spice").read_text()
    header = header.replace(".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1")
    header = re.sub(r"\.option seed=\d+", f".option seed={seed}", header)
    res = (KIT / "parameters_res_nom.spice").read_text()
    for name, nominal in SHEETS.items():
        # GAUSS with a zero nominal draws nothing in ngspice, so draw the stated relative sigma
        pattern = rf"(\.param {name} = \{{{nominal}\+corner_factor\*0\.0\}} \+ )process_mc_factor\*MC_PR_SWITCH\*GAUSS\(0,([0-9.]+),1\)"
        weight = "0*" if hold_diffusion and name == "sw_rdn" else ""
        res, count = re.subn(pattern, rf"\g<1>{weight}{nominal}*process_mc_factor*MC_PR_SWITCH*AGAUSS(0,\g<2>,1)", res)
        if count != 1:
            sys.exit(f"curvature: the statistics line of {name} was not found")
    kit = OUT / "process" / "kit"
    kit.mkdir(parents=True, exist_ok=True)
    name = "res_held.spice" if hold_diffusion else "res_drawn.spice"
    (kit / name).write_text(res)
    header = re.sub(r"\S*parameters_res_nom\.spice", str(kit / name), header)
    if str(kit / name) not in header:
        sys.exit("curvature: the tt header includes no nominal resistor parameters")

    deck = (folder / "check.sp").read_text()
    deck = re.sub(r"^\.include \S*header\.spice$", lambda _: header, deck, count=1, flags=re.MULTILINE)
    deck = deck.replace(f".include {folder}/cells.spice", f".include {folder / 'cells.spice'}")
    for pin in range(5):
        level = 3.3 if (CODE >> pin) & 1 else 0.0
        deck = re.sub(rf"^vpin{pin} src{pin} 0 \S+$", f"vpin{pin} src{pin} 0 {level}", deck, flags=re.MULTILINE)
    deck = deck[:deck.index(".control")] + ".control\nset num_threads=1\noption temp=27.0\nop\nprint v(vref)\n.endc\n.end\n"
    return deck


def process_runs():
    readings = {False: [], True: []}
    for hold in (False, True):
        for seed in SEEDS:
            text = ngspice(OUT / "process" / ("held" if hold else "drawn"), f"seed{seed}", process_deck(seed, hold))
            readings[hold].append(values(text, ["v(vref)"], f"process seed {seed}")["v(vref)"])
        print(f"curvature: {len(SEEDS)} process draws, n+ sheet {'held' if hold else 'drawn'}", flush=True)
    return {key: np.array(value) for key, value in readings.items()}


def label(corner):
    if corner == "tt":
        return "tt, passives typical"
    process, res = corner.split("_")[1:]
    return f"{process}, passives {res}"


def codes_of(readings):
    """Production codes of process draws; a draw outside the range counts as None."""
    codes = []
    for reading in readings:
        try:
            codes.append(trim.trim_code(float(reading)))
        except trim.TrimError:
            codes.append(None)
    return codes


def reach_pct():
    """Readings at code 16 that the procedure sends to codes 0 and 31, against the aim."""
    aim, step, base, slope = trim.VAIM_V, trim.STEP_V, trim.BASE_V, trim.AIM_SLOPE
    ends = [((1 + slope) * aim * (aim - base) + steps * step * base) / ((1 + slope) * (aim - base) + steps * step)
            for steps in (-16.5, 15.5)]
    return [(end / aim - 1.0) * 100.0 for end in ends]


def contact_lines(results):
    """Table of the contacts bench runs."""
    lines = [
        "The contacts bench at tt, 3.3 V and the sheets typical, with the kit's licon resistance on n+ at its low"
        " and high values (the corners c_tt_licon_low and c_tt_licon_high of tools/curvature.toml). V0 is the"
        " part's with the contacts, and its shift is taken from the same part without them.", "",
        "| Licon resistance | Contact end at 27 C (ohm) | Code | V0 (V) | V0 shift (mV) | Step (mV) |"
        " Steps over the codes (%) | Trimmed curvature (mV) | Deviation at either half step (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in results:
        lines.append(
            f"| {CONTACT_CORNERS[corner]} | {figures['contact_ohm']:.2f} | {figures['code']:.0f} |"
            f" {figures['v0_v']:.4f} | {figures['v0_shift_mv']:+.3f} | {figures['step_mv']:.3f} |"
            f" {figures['step_min_pct']:.3f} to {figures['step_max_pct']:.3f} | {figures['curvature_mv']:.2f} |"
            f" {figures['vref_dev_pct']:.3f} |")
    return lines + [""]


def write_doc(results, shares, leak, process, step_mv, contacts):
    span_pct = 31 * step_mv / 12.0
    drawn, held = process[False], process[True]
    nd_part = drawn - held
    codes = codes_of(drawn)
    trimmed = [code for code in codes if code is not None]
    if not trimmed:
        sys.exit("curvature: no process draw lies inside the trim range")
    low, high = reach_pct()[1], reach_pct()[0]
    mean, sigma = (np.mean(drawn) / 1.2 - 1) * 100, np.std(drawn, ddof=1) / 1.2 * 100
    outside = 0.5 * (math.erfc((high - mean) / sigma / math.sqrt(2)) + math.erfc((mean - low) / sigma / math.sqrt(2)))
    lines = [
        "# Curvature runs", "",
        "Generated by tools/curvature.py (`make curvature`, outside CI) from trim and contacts bench runs on the",
        "schematic at 3.3 V with tools/curvature.toml's corners, unit resistances from the kit's cards, and plain",
        "ngspice runs.",
        "doc/curvature.md explains the design; this file holds its figures.", "",
        "| Corner | Code | vref at code 16 (V) | V0 (V) | Bow at code 16 (mV) | Trimmed curvature (mV) | Step (mV) |"
        " Trimmed deviation (%) | n+ share of R1 at code 16 | TC of R1 (ppm/C) | TC of R2 (ppm/C) | TC of K (ppm/C) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in results:
        share = shares[corner]
        lines.append(
            f"| {label(corner)} | {figures['code']:.0f} | {figures['vref16_v']:.4f} | {figures['v0_v']:.4f} |"
            f" {figures['bow_mv']:.2f} | {figures['curvature_mv']:.2f} | {figures['step_mv']:.3f} |"
            f" {figures['vref_dev_actual_pct']:.3f} | {share['share'] * 100:.1f}% | {share['tc_r1'] * 1e6:.0f} |"
            f" {share['tc_r2'] * 1e6:.0f} | {share['tc_k'] * 1e6:.0f} |")
    lines += [
        "",
        f"Leakage to the substrate at 125 C, tt: {leak['section'] * 1e9:.2f} nA from R1's n+ section with"
        f" {LEAK_CURRENT_A * 1e6:.1f} uA through it and its bottom at {LEAK_BOTTOM_V} V, and"
        f" {leak['string'] * 1e9:.2f} nA from the ladder's n+ string with {LEAK_SHUNT_A * 1e6:.2f} uA through it and"
        f" its bottom at {LEAK_SHUNT_V} V, together {(leak['section'] + leak['string']) / LEAK_CURRENT_A * 100:.3f}%"
        " of branch 1.", "",
        *contact_lines(contacts),
        "The kit writes the sheets' process statistics as GAUSS(0, sigma, 1), which draws nothing in ngspice because"
        " its nominal is zero. The run below draws the n+ sheet, the res_high_po sheet and its heads with those"
        " sigmas taken as relative (2.5%, 3.5% and 2.5%), and every other process parameter as the kit writes it.", "",
        f"Process statistics at tt, 27 C, code 16, {len(SEEDS)} draws (no mismatch):"
        f" vref sigma {np.std(drawn, ddof=1) / 1.2 * 100:.3f}%, range {(drawn.min() / 1.2 - 1) * 100:+.2f} to"
        f" {(drawn.max() / 1.2 - 1) * 100:+.2f}%. With the n+ sheet's draw weighed by zero and every other draw the"
        f" same, the sigma is {np.std(held, ddof=1) / 1.2 * 100:.3f}%. The n+ sheet alone moves vref by"
        f" {np.std(nd_part, ddof=1) / 1.2 * 100:.3f}% sigma, {np.std(nd_part, ddof=1) / 1.2 * 100 * 3 / span_pct * 100:.1f}%"
        f" of the trim range of {span_pct:.2f}% at 3 sigma.", "",
        f"The procedure reaches readings from {reach_pct()[1]:+.2f}% to {reach_pct()[0]:+.2f}% of the aim at code 16."
        f" The draws inside it need codes {min(trimmed)} to {max(trimmed)},"
        f" and {len(codes) - len(trimmed)} of {len(codes)} lie outside the range. A normal spread with the draws'"
        f" mean and sigma puts {outside * 100:.2f}% of parts outside it.", "",
    ]
    DOC.with_name("curvature_runs.md").write_text("\n".join(lines))
    print(f"curvature: wrote {DOC.with_name('curvature_runs.md')}")


def main():
    parser = argparse.ArgumentParser(description="Curvature runs of the core at tt, ss and ff with the passives high and low.")
    parser.add_argument("--reuse", action="store_true", help="read the bench runs already in build/curvature")
    parser.add_argument("--contacts", action="store_true",
                        help="run the contacts bench alone and print its lines, without writing the document")
    arguments = parser.parse_args()
    contacts = list(bench_runs("contacts", CONTACT_CORNERS, CONTACT_FIGURES, not arguments.reuse))
    if arguments.contacts:
        print("\n".join(contact_lines(contacts)))
        return
    results = list(bench_runs("trim", CORNERS, FIGURES, not arguments.reuse))
    shares = {corner: section_share(resistances(corner)) for corner, _ in results}
    leak = {"section": leakage("diffusion", plan.DIFFUSION_UNITS, LEAK_CURRENT_A, LEAK_BOTTOM_V),
            "string": leakage("shunt", plan.SHUNT_UNITS, LEAK_SHUNT_A, LEAK_SHUNT_V)}
    process = process_runs()
    step_mv = dict(results)["tt"]["step_mv"]
    write_doc(results, shares, leak, process, step_mv, contacts)


if __name__ == "__main__":
    main()
