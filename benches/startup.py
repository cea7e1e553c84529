"""Settle time, rail peak and supply droops of the start-up bench."""

import os
import sys
from pathlib import Path

import numpy as np

import filter_bench


CASES = {"1": 1e-6, "10": 10e-6, "100": 100e-6, "0": 10e-6}
DROOPS = ("285", "250")
TOLERANCE = 0.01
FINAL_SPAN = 2e-6


def read(folder, case):
    data = np.loadtxt(folder / f"startup_{case}.txt", ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"startup_{case}.txt: expected three vectors")
    return data[:, 0], {"rail_tune": data[:, 1], "rail_aux": data[:, 3]}, data[:, 5]


def droop_window(time, vdd):
    """Start and end of the supply droop: where vdd first leaves and last returns to 1 % of its level."""
    level = vdd[time >= time[-1] - FINAL_SPAN].mean()
    low = np.nonzero(vdd < (1 - TOLERANCE) * level)[0]
    after_ramp = low[time[low] > time[np.argmax(vdd >= (1 - TOLERANCE) * level)]]
    if after_ramp.size == 0:
        raise ValueError("no supply droop in the record")
    return time[after_ramp[0]], time[after_ramp[-1] + 1]


def ramp_cases(folder):
    """Worst settle time and peak over the supply ramps."""
    worst_settle, worst_peak = 0.0, 0.0
    for case, ramp in CASES.items():
        time, rails, _ = read(folder, case)
        label = "vccd at 0" if case == "0" else f"{case} us ramp"
        for rail, signal in rails.items():
            final = signal[time >= time[-1] - FINAL_SPAN].mean()
            settle, peak = filter_bench.settling(time, signal, final, TOLERANCE, 0.9 * ramp)
            print(f"  {label}: {rail} settles to {final:.4f} V in {settle * 1e6:.2f} us, "
                  f"peak {peak:.4f} V", file=sys.stderr)
            worst_settle = max(worst_settle, settle)
            worst_peak = max(worst_peak, peak)
    return worst_settle, worst_peak


def droop_cases(folder):
    """Rail deviation through the shallow droop, and recovery and peak after the deep one."""
    figures = {}
    for case in DROOPS:
        time, rails, vdd = read(folder, case)
        start, end = droop_window(time, vdd)
        deviation, recovery, peak = 0.0, 0.0, 0.0
        for rail, signal in rails.items():
            before = signal[(time >= start - FINAL_SPAN) & (time < start)].mean()
            final = signal[time >= time[-1] - FINAL_SPAN].mean()
            if abs(final / before - 1) > TOLERANCE:
                raise ValueError(f"{case}: {rail} ends at {final:.4f} V against {before:.4f} V before the droop")
            shift = 100 * np.max(np.abs(signal[time >= start] / before - 1))
            settle, rail_peak = filter_bench.settling(time, signal, final, TOLERANCE, end)
            print(f"  droop to {int(case) / 100:g} V: {rail} moves {shift:.2f} % from {before:.4f} V, back within 1 % "
                  f"{settle * 1e6:.2f} us after the supply, peak {rail_peak:.4f} V", file=sys.stderr)
            deviation = max(deviation, shift)
            recovery = max(recovery, settle)
            peak = max(peak, rail_peak)
        figures[case] = (deviation, recovery, peak)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    settle, peak = ramp_cases(folder)
    droops = droop_cases(folder)
    shallow, deep = droops["285"], droops["250"]
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"rail_peak_v = {max(peak, shallow[2], deep[2]):.4f}")
    print(f"droop_shift_pct = {shallow[0]:.3f}")
    print(f"droop_recovery_us = {deep[1] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
