"""Datasheet plot readers against known and broken run files."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


def transfer_log(codes, first_v=1.155, step_v=0.003):
    lines = ["trimsweep: walking the codes"]
    lines += [f"trimsweep: code {code:2d} vref {first_v + step_v * code:.6f} V" for code in codes]
    return "\n".join(lines + ["span_pct = 7.75000"]) + "\n"


def test_known_csv_reads_back(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c,vref_v\n-40.000000,1.199876\n")
    print(f"reading {path}")
    columns = plots.read_csv(path, ["temp_c", "vref_v"])
    assert columns["temp_c"].tolist() == [-40.0]
    assert columns["vref_v"].tolist() == [1.199876]


@pytest.mark.parametrize("text", [
    "",
    "temp_c,vref_v\n",
    "temp_c,vdd_v\n-40.0,1.2\n",
    "temp_c,vref_v\n-40.0,1.2x\n",
    "temp_c,vref_v\n-40.0,1.2\n27.0\n",
    "temp_c,vref_v\n-40.0,nan\n",
])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    print(f"reading {text!r}")
    with pytest.raises(PlotError, match="curve.csv"):
        plots.read_csv(path, ["temp_c", "vref_v"])


def test_missing_files_fail_by_name(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(PlotError, match="absent.csv is missing"):
        plots.read_csv(path, ["temp_c", "vref_v"])
    with pytest.raises(PlotError, match="absent.csv"):
        plots.read_wrdata(path, ["vref"])
    with pytest.raises(PlotError, match="absent.csv is missing"):
        plots.read_trimsweep(path)


def test_wrdata_reads_and_refuses_garbled(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" 1.0000000000e+01  2.2240439482e-06 \n 1.1220184543e+01  2.1167760121e-06 \n")
    table = plots.read_wrdata(path, ["onoise_spectrum"])
    assert table["sweep"].tolist() == [10.0, 11.220184543]
    assert table["onoise_spectrum"].tolist() == [2.2240439482e-06, 2.1167760121e-06]
    with pytest.raises(PlotError, match="wrdata_text.txt:2"):
        plots.read_wrdata(CASES / "wrdata_text.txt", ["vref", "vtap"])


def test_trimsweep_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(transfer_log(range(32)))
    codes, volts = plots.read_trimsweep(path)
    print(f"codes {codes[0]} to {codes[-1]}, {volts[0]} to {volts[-1]} V")
    assert codes.tolist() == list(range(32))
    assert volts[0] == 1.155 and volts[31] == pytest.approx(1.248)
    assert plots.mean_step_mv(volts) == pytest.approx(3.0)
    assert plots.mean_step_mv(volts[::-1]) == pytest.approx(-3.0)


@pytest.mark.parametrize("codes", [range(31), [*range(32), 5], [*range(32), 32]])
def test_trimsweep_log_needs_every_code_once(tmp_path, codes):
    path = tmp_path / "command.log"
    path.write_text(transfer_log(codes))
    with pytest.raises(PlotError, match="command.log"):
        plots.read_trimsweep(path)


def test_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("noise: vref 1.203468 V at the operating point\nvn_uvrms = 143.8790\n")
    assert plots.read_figure(path, "vn_uvrms") == 143.879
    path.write_text("noise: vref 1.203468 V at the operating point\nvn_uvrms = nan\n")
    with pytest.raises(PlotError, match="not finite"):
        plots.read_figure(path, "vn_uvrms")
    path.write_text("noise: vref 1.203468 V at the operating point\n")
    with pytest.raises(PlotError, match="printed 0 times"):
        plots.read_figure(path, "vn_uvrms")


def test_curve_refuses_single_point_and_log_zero():
    with pytest.raises(PlotError, match="fewer than two points"):
        plots.curve("noise.dat", np.array([10.0]), np.array([1e-6]))
    with pytest.raises(PlotError, match="at or below zero"):
        plots.curve("noise.dat", np.array([10.0, 20.0]), np.array([1e-6, 0.0]), positive=True)
    frequency, density = plots.curve("noise.dat", np.array([10.0, 20.0]), np.array([2e-6, 1e-6]), positive=True)
    assert density.tolist() == [2e-6, 1e-6]


def test_run_folder_must_exist(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    run = plots.Run("trim", "ss_cold")
    with pytest.raises(PlotError, match="0 run folders for ss_cold"):
        plots.run_folder(run)
    (tmp_path / "trim" / "ss_cold" / "spec" / "trim" / "ss_cold").mkdir(parents=True)
    assert plots.run_folder(run).name == "ss_cold"
