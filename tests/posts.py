"""Bench post-processor runs for the tests."""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    print(f"running {script} in {folder}")
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        env=environment, capture_output=True, text=True,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            result[name] = float(value)
    return result
