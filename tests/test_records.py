"""The model records' reading of the sign-off benches that they compare with."""

import os
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import records  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
GOOD = {
    "im3_corners": {"tt": -41.14, "ss_cold": -37.12, "ss_hot": -43.66, "ff_hot": -40.28},
    "noise_input": {"tt": 24.03, "ss_cold": 21.93, "ss_hot": 26.03, "ff_hot": 26.66},
}


def write_values(folder, rows, mtime):
    path = folder / "values.csv"
    lines = [HEADER]
    for row, corners in rows.items():
        lines += [f"{row},{corner},{value},dBc,schematic\n" for corner, value in corners.items()]
    path.write_text("".join(lines))
    os.utime(path, (mtime, mtime))
    return path


def model_run(folder, mtime):
    path = folder / "model_records.json"
    path.write_text("{}")
    os.utime(path, (mtime, mtime))
    return SimpleNamespace(path=path)


def test_reads_every_corner_of_both_rows(tmp_path):
    runs = [model_run(tmp_path, 1000)]
    figures = records.bench_figures(write_values(tmp_path, GOOD, 2000), runs)
    assert figures["im3"] == GOOD["im3_corners"]
    assert figures["noise"]["ff_hot"] == pytest.approx(26.66)


def test_refuses_figures_older_than_the_model_runs(tmp_path):
    runs = [model_run(tmp_path, 3000)]
    with pytest.raises(records.RecordsError, match="older"):
        records.bench_figures(write_values(tmp_path, GOOD, 2000), runs)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(records.RecordsError):
        records.bench_figures(tmp_path / "values.csv", [model_run(tmp_path, 1000)])


def test_refuses_a_missing_corner(tmp_path):
    rows = {"im3_corners": dict(GOOD["im3_corners"]), "noise_input": GOOD["noise_input"]}
    del rows["im3_corners"]["ss_cold"]
    with pytest.raises(records.RecordsError, match="ss_cold"):
        records.bench_figures(write_values(tmp_path, rows, 2000), [model_run(tmp_path, 1000)])


def test_refuses_a_garbled_value(tmp_path):
    rows = {"im3_corners": {**GOOD["im3_corners"], "tt": "n/a"}, "noise_input": GOOD["noise_input"]}
    with pytest.raises(records.RecordsError):
        records.bench_figures(write_values(tmp_path, rows, 2000), [model_run(tmp_path, 1000)])


def test_refuses_no_model_runs(tmp_path):
    with pytest.raises(records.RecordsError):
        records.bench_figures(write_values(tmp_path, GOOD, 2000), [])
