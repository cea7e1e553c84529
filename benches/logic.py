"""qtrim testbench and reset test in Icarus."""

import os
import re
import subprocess
from pathlib import Path

from filter_bench import ROOT, SimulationError, log, report, run_bench

RTL = ROOT / "rtl" / "qtrim.sv"
BENCH = ROOT / "benches" / "qtrim_tb.sv"
RESET = ROOT / "benches" / "qtrim_reset_tb.sv"

BENCH_SUMMARY = re.compile(r"^qtrim_tb summary: checks (\d+) failures (\d+)$", re.M)
RESET_SUMMARY = re.compile(r"^qtrim_reset_tb summary: samples (\d+) unknown_outputs (\d+)$", re.M)


def one_summary(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one summary line, found {len(found)}")
    return [int(value) for value in found[0]]


def bench_failures(text):
    """Failures and checks from the testbench's output."""
    checks, failures = one_summary(BENCH_SUMMARY, text, "qtrim_tb")
    if checks == 0:
        raise ValueError("qtrim_tb: no checks ran")
    listed = len(re.findall(r"(?m)^FAIL ", text))
    if listed != failures:
        raise ValueError(f"qtrim_tb: {listed} FAIL lines against {failures} in the summary")
    return failures, checks


def reset_unknowns(text):
    """Unknown output bits and samples from the reset test's output."""
    samples, unknown = one_summary(RESET_SUMMARY, text, "qtrim_reset_tb")
    if samples == 0:
        raise ValueError("qtrim_reset_tb: sel was never sampled")
    if unknown > 16:
        raise ValueError(f"qtrim_reset_tb: {unknown} unknown bits of a 16-bit output")
    listed = len(re.findall(r"(?m)^UNKNOWN ", text))
    if listed != unknown:
        raise ValueError(f"qtrim_reset_tb: {listed} UNKNOWN lines against {unknown} in the summary")
    return unknown, samples


def simulate(folder, name, sources):
    """Compile with iverilog and run with vvp, returning what the simulation printed."""
    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.compile.log"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                            cwd=folder, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {name}:\n{result.stderr[-2000:]}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed on {name} with exit {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise SimulationError("not run by the sign-off tool: SIGNOFF_DIR unset or missing")

    log("logic: self-checking testbench")
    failures, checks = bench_failures(simulate(folder, "qtrim_tb", [RTL, BENCH]))
    log(f"logic: {failures} failures in {checks} checks")

    log("logic: reset test")
    unknown, samples = reset_unknowns(simulate(folder, "qtrim_reset_tb", [RTL, RESET]))
    log(f"logic: {unknown} unknown output bits over {samples} samples")

    report({"failures": failures, "checks": checks, "unknown_outputs": unknown, "reset_samples": samples})


if __name__ == "__main__":
    run_bench("logic", main)
