"""f0 at both ends of the tuning pin, from the tuning bench's sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

import filter_bench


def response(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(records="tuning"):
    folder = Path(os.environ["SIGNOFF_DIR"])
    for point, figure in (("1.2", "f0_low_mhz"), ("1.8", "f0_high_mhz")):
        found = filter_bench.resonance(*response(folder / f"{records}_{point}.txt"), need_q=False)
        print(f"{figure} = {found['f0'] / 1e6:.3f}")
        label = figure.split("_")[1]
        if found["q"] is not None:
            print(f"q_{label} = {found['q']:.3f}")
        print(f"gain_{label}_db = {found['gain_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
