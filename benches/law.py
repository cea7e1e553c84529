"""f0 against vtune at code 8, the tuning law."""

import numpy as np

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench


VTUNE_POINTS = np.round(np.linspace(1.2, 1.8, 13), 4)
SWEEP = "dec 100 5e6 1e9"
COLUMNS = ("vtune_v", "f0_mhz", "gain_db", "rail_tune_v")


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "law")
    rows = []
    try:
        filter_.set(code=8)
        for vtune in VTUNE_POINTS:
            filter_.set_vtune(vtune)
            found = filter_.response(coarse=True, sweep=SWEEP)
            filter_.session.run("op")
            rail = filter_.session.value("v(rail_tune)")
            log(f"vtune {vtune:.3f} V: f0 {found['f0'] / 1e6:.2f} MHz, rail_tune {rail:.4f} V")
            rows.append((vtune, found["f0"] / 1e6, found["gain_db"], rail))
    finally:
        filter_.close()

    filter_bench.write_points(folder / "law_points.txt", COLUMNS, rows)
    vtune, f0, _, rail = np.array(rows).T
    report({
        "f0_low_mhz": f0[0],
        "f0_mid_mhz": f0[np.argmin(np.abs(vtune - 1.5))],
        "f0_high_mhz": f0[-1],
        "slope_mhz_per_v": (f0[-1] - f0[0]) / (vtune[-1] - vtune[0]),
        "min_step_mhz": np.diff(f0).min(),
        "vtune_200mhz_v": filter_bench.level_crossing(vtune, f0, 200.0),
        "rail_error_mv": 1e3 * np.abs(rail - vtune).max(),
    })


if __name__ == "__main__":
    run_bench("law", main)
