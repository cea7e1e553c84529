"""Run-time table of the README from a stand-in build tree."""

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402


def write_run(folder, seconds):
    folder.mkdir(parents=True)
    for name, age in (("cells.spice", seconds), ("run.log", 0.0)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (1000.0 - age, 1000.0 - age))


@pytest.fixture
def tree(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "block"
    write_run(folder / "spec" / "trim" / "tt", 60)
    write_run(folder / "spec" / "trim" / "tt_sample_1", 90)
    write_run(folder / "faults" / "slip" / "run" / "spec" / "stability" / "tt", 30)
    report = {"checks": {"spec": {"status": "pass", "seconds": 95.4}, "lef": {"status": "n/a", "seconds": 0}}}
    (folder / "report.json").write_text(json.dumps(report))
    monkeypatch.setattr(results, "ROOT", tmp_path)
    monkeypatch.setattr(results, "CONFIGS", ("block",))
    return folder


def test_times_table_sums_each_bench_and_fault(tree):
    lines = results.times_table()
    assert "| block | spec |  |  |  | 95 |" in lines
    assert "| block | trim bench | 2 | 90 | 150 |  |" in lines
    assert "| block | stability bench under fault slip | 1 | 30 | 30 |  |" in lines
    assert not any("lef" in line for line in lines)


def test_a_run_without_its_cells_fails(tree):
    (tree / "spec" / "trim" / "tt" / "cells.spice").unlink()
    with pytest.raises(results.ResultsError):
        results.times_table()


def test_markers_must_stand_once():
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers here", results.TIMES_BEGIN, results.TIMES_END, [])
