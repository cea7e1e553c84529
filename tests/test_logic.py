"""Summary parsing and failure handling of the logic bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import filter_bench
import logic

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"


def case(name):
    return (CASES / name).read_text()


# known outputs of the testbench and the reset test
def test_clean_bench_gives_no_failures():
    assert logic.bench_failures(case("qtrim_tb_pass.log")) == (0, 770)


def test_wrong_reset_code_gives_every_failure_listed():
    assert logic.bench_failures(case("qtrim_tb_reset_code_7.log")) == (98, 770)


def test_clean_reset_gives_no_unknown_bits():
    assert logic.reset_unknowns(case("qtrim_reset_pass.log")) == (0, 88)


def test_register_without_full_reset_gives_every_bit_unknown():
    assert logic.reset_unknowns(case("qtrim_reset_partial.log")) == (16, 88)


# garbled or missing summaries
@pytest.mark.parametrize("damage", ["missing", "twice", "no_checks", "fail_lines", "number"])
def test_bench_summary_damage_fails(damage):
    text = case("qtrim_tb_reset_code_7.log")
    summary = "qtrim_tb summary: checks 770 failures 98"
    if damage == "missing":
        text = text.replace(summary, "")
    elif damage == "twice":
        text += summary + "\n"
    elif damage == "no_checks":
        text = case("qtrim_tb_pass.log").replace("checks 770", "checks 0")
    elif damage == "fail_lines":
        text = text.replace("failures 98", "failures 0")
    elif damage == "number":
        text = text.replace("failures 98", "failures many")
    with pytest.raises(ValueError):
        logic.bench_failures(text)


@pytest.mark.parametrize("damage", ["missing", "no_samples", "unknown_lines", "too_many"])
def test_reset_summary_damage_fails(damage):
    text = case("qtrim_reset_partial.log")
    if damage == "missing":
        text = "\n".join(line for line in text.splitlines() if "summary" not in line)
    elif damage == "no_samples":
        text = case("qtrim_reset_pass.log").replace("samples 88", "samples 0")
    elif damage == "unknown_lines":
        text = text.replace("unknown_outputs 16", "unknown_outputs 0")
    elif damage == "too_many":
        text = text.replace("unknown_outputs 16", "unknown_outputs 17")
    with pytest.raises(ValueError):
        logic.reset_unknowns(text)


# tool failures end the bench with no figure
def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(filter_bench.SimulationError):
        logic.simulate(tmp_path, "broken", [broken])


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
