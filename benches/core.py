"""f0 of the core alone at both ends of the rail range, from the core bench's sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

import tuning

RAIL_TOLERANCE_MV = 1.0


def rail_errors(path):
    """rail_tune and rail_aux errors in mV from the bench's last operating point."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 4):
        raise ValueError(f"{path}: expected one row of two scalar vectors")
    return float(data[0, 1]), float(data[0, 3])


def check_rails(folder):
    """Fail when a rail ended more than the tolerance away from its target."""
    for point in ("1.2", "1.8"):
        tune_error, aux_error = rail_errors(Path(folder) / f"core_rails_{point}.txt")
        print(f"rail_tune_error_{point.replace('.', 'v')}_mv = {tune_error:.4f}")
        print(f"rail_aux_error_{point.replace('.', 'v')}_mv = {aux_error:.4f}")
        for name, error in (("rail_tune", tune_error), ("rail_aux", aux_error)):
            if not abs(error) <= RAIL_TOLERANCE_MV:
                raise ValueError(f"{name} ended {error:.3f} mV from its target at rail {point} V")


if __name__ == "__main__":
    try:
        check_rails(os.environ["SIGNOFF_DIR"])
        tuning.main("core")
    except (OSError, ValueError, KeyError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
