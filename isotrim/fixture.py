"""The whole macro in a command bench: its deck, its supply and its code pins."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "isotrim.spice"
TRIM_BITS = 5
# Supply ramp of a power-up seed
RAMP = "10u"
PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
# drain currents of the mirror's units: MP1's three carry branch 1, MP2 branch 2
MP1 = [f"@m.xi.xmirror.xmp1{unit}.{PMOS}[id]" for unit in "abc"]
MP2 = f"@m.xi.xmirror.xmp2.{PMOS}[id]"
# MP1 against MP2, in units
MIRROR_RATIO = 3
# a branch 2 current below this means the core sits in its zero-current state
STARTED_A = 0.5e-6
# nodes whose levels follow the code; a seed taken at another code leaves them out
CODE_NODES = ("xi.xtrimsel.", "pin", "src")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_VTARGET")

DECK = """\
* {title}
.include {header}
.include {netlist}
.include {top}

* Newton stops once an update is below reltol times the node voltage: 1e-5 keeps
* the curve free of the 0.3 mV steps that the default 1e-3 leaves at 1.2 V
.option reltol=1e-5 vntol=1e-8

* the macro and its load; supply and code pins come with each point
xi vdda 0 vref pin4 pin3 pin2 pin1 pin0 isotrim
cload vref 0 4p
rload vref 0 1meg
"""


def environment(bench):
    """Return the sign-off environment of a command bench, or stop naming what is missing."""
    missing = [key for key in ENVIRONMENT if key not in os.environ]
    if missing:
        sys.exit(f"{bench}: missing environment {missing}")
    return {key: os.environ[key] for key in ENVIRONMENT}


def deck(title, env):
    """Return the macro's deck without its supply, code pins or control block."""
    return DECK.format(title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       top=TOP)


def supply_and_code(code, vdd, ac=False, ramp=None):
    """Return the supply and the pin sources of one code, each pin behind 1 kohm.

    With ac the supply carries a unit small signal, the input of a noise analysis. With a
    ramp time every source rises from 0 V, for a power-up transient."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** TRIM_BITS - 1}")

    def source(level):
        return f"pwl(0 0 {ramp} {level})" if ramp else f"{level}"

    lines = [f"vvdd vdda 0 dc {vdd} ac 1" if ac else f"vvdd vdda 0 {source(vdd)}"]
    for bit in range(TRIM_BITS):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vpin{bit} src{bit} 0 {source(level)}")
        lines.append(f"rpin{bit} src{bit} pin{bit} 1k")
    return "\n".join(lines)


def power_up(code, vdd):
    """Return the sources of one code ramped from 0 V over 10 us."""
    return supply_and_code(code, vdd, ramp=RAMP)
