#!/usr/bin/env python3
"""Isotrim trimmed at the typical corner."""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "typical"
RUN = OUT / "spec" / "trim" / "tt"


def plot(temps, volts, path):
    """Draw the trimmed curve against the 0.5% band into a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.plot(temps, [volt * 1e3 for volt in volts], color="tab:blue")
    for bound in (1194.0, 1206.0):
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("Trimmed output, typical corner, 3.3 V", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "written by tools/typical.py --plot"})
    print(f"typical: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Trim the macro at the typical corner.")
    parser.add_argument("--plot", help="also draw the trimmed curve into this PNG")
    arguments = parser.parse_args()

    # Run the trim bench through signoff, which loads the corner's models once per run
    print("typical: trim bench at tt through signoff sim", flush=True)
    command = ["signoff", "sim", "signoff/isotrim.toml", "trim", "--corner", "tt",
               "--samples", "0", "-j", "1", "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"typical: {' '.join(command)} exited with {result.returncode}")

    # Read the code the procedure chose
    log = RUN / "command.log"
    if not log.is_file():
        sys.exit(f"typical: {log} is missing")
    match = re.search(r"^code = (\d+)$", log.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"typical: no code in {log}")
    print(f"\ntrim code {match.group(1)} from the reading at code 16, 27 C and 3.3 V")

    # Print the trimmed curve
    curve = RUN / "curve.csv"
    if not curve.is_file():
        sys.exit(f"typical: {curve} is missing")
    print("trimmed output at 3.3 V, typical corner")
    print(f"{'temp_c':>8} {'vref_v':>10}")
    temps, volts = [], []
    for line in curve.read_text().splitlines()[1:]:
        temp, vref = (float(field) for field in line.split(","))
        print(f"{temp:8.1f} {vref:10.6f}")
        temps.append(temp)
        volts.append(vref)
    if len(temps) < 2:
        sys.exit(f"typical: {curve} holds no curve")
    if arguments.plot:
        plot(temps, volts, arguments.plot)


if __name__ == "__main__":
    main()
