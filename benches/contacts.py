#!/usr/bin/env python3
"""Isotrim contacts bench."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isotrim import contacts, continuation, fixture, measure, transistors  # noqa: E402


def trimmed(folder, env, title):
    """Trim the part on one deck, in a folder of its own."""
    folder.mkdir(exist_ok=True)
    macro = continuation.Macro(folder, fixture.deck(title, env), transistors.PROBES)
    return transistors.trim_part(macro, float(env["SIGNOFF_VDD"]), "contacts")


def code_sweep(folder, env):
    """Sweep the codes at 27 C and the corner's supply on one deck, in a folder of its own."""
    folder.mkdir(exist_ok=True)
    macro = continuation.Macro(folder, fixture.deck("Isotrim contacts bench, code sweep", env),
                               transistors.SWEEP_PROBES)
    vref, steps = transistors.code_sweep(macro, float(env["SIGNOFF_VDD"]), transistors.READING_TEMP,
                                         float(env["SIGNOFF_VTARGET"]), "contacts")
    for code, volt in vref.items():
        print(f"contacts: code {code:2d} vref {volt:.6f} V")
    return steps


def main():
    env = fixture.environment("contacts")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = env["SIGNOFF_HEADER"]

    # Write the cells with a contact at each end of every n+ unit
    try:
        contacts.kit_parameters(header)
        licon = contacts.licon(os.environ.get("SIGNOFF_LICON_OHM"), header)
        cells, units = contacts.with_contacts(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), licon,
                                              env["SIGNOFF_NETLIST"])
    except (contacts.ContactError, OSError) as error:
        sys.exit(f"contacts: {error}")
    netlist = folder / "cells_contacts.spice"
    netlist.write_text(cells)
    source = "the kit's sw_rcn" if licon == "sw_rcn" else f"{licon} ohm"
    print(f"contacts: {len(units)} n+ units of the array, {source} a licon", flush=True)
    with_contacts = env | {"SIGNOFF_NETLIST": str(netlist)}

    # Trim the part without and with them
    try:
        end_ohm = contacts.end_resistance(folder / "end", header, licon)
        print(f"contacts: {end_ohm:.3f} ohm a contact end at 27 C", flush=True)
        plain = trimmed(folder / "plain", env, "Isotrim contacts bench, plain")
        part = trimmed(folder / "contacts", with_contacts, "Isotrim contacts bench, with contacts")

        # Sweep the codes with them
        steps = code_sweep(folder / "sweep", with_contacts)
    except continuation.SolveError as error:
        sys.exit(f"contacts: {error}")

    try:
        figures = contacts.figures(plain, part, steps, end_ohm, float(env["SIGNOFF_VTARGET"]))
    except measure.MeasureError as error:
        sys.exit(f"contacts: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    main()
