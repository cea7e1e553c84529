"""Settle time and rail peak of the start-up bench."""

import os
import sys
from pathlib import Path

import numpy as np

import filter_bench


CASES = {"1": 1e-6, "10": 10e-6, "100": 100e-6, "0": 10e-6}
TOLERANCE = 0.01
FINAL_SPAN = 2e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst_settle, worst_peak = 0.0, 0.0
    for case, ramp in CASES.items():
        data = np.loadtxt(folder / f"startup_{case}.txt", ndmin=2)
        if data.shape[1] != 6:
            raise ValueError(f"startup_{case}.txt: expected three vectors")
        time = data[:, 0]
        reference = 0.9 * ramp
        for column, rail in ((1, "rail_tune"), (3, "rail_aux")):
            signal = data[:, column]
            final = signal[time >= time[-1] - FINAL_SPAN].mean()
            settle, peak = filter_bench.settling(time, signal, final, TOLERANCE, reference)
            label = "vccd at 0" if case == "0" else f"{case} us ramp"
            print(f"  {label}: {rail} settles to {final:.4f} V in {settle * 1e6:.2f} us, "
                  f"peak {peak:.4f} V", file=sys.stderr)
            worst_settle = max(worst_settle, settle)
            worst_peak = max(worst_peak, peak)
    print(f"settle_us = {worst_settle * 1e6:.3f}")
    print(f"rail_peak_v = {worst_peak:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
