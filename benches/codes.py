"""Q and f0 against the trim code at the trim condition, vtune held."""

import numpy as np

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench


Q_LIMITS = (6.5, 9.5)
SWEEP = "lin 401 100e6 300e6"
COLUMNS = ("code", "q", "f0_mhz", "gain_db", "delta_pct", "oscillates")


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "codes")
    rows = []
    try:
        # tune f0 to 200 MHz at code 8, then hold vtune
        log(f"tune at code 8, {filter_bench.TRIM_TEMP:g} C and {filter_bench.TRIM_VDD:g} V")
        filter_.set(temp=filter_bench.TRIM_TEMP, vdd=filter_bench.TRIM_VDD, code=8)
        vtune, _ = filter_.tune()

        for code in filter_bench.CODES:
            filter_.set(temp=filter_bench.TRIM_TEMP, code=code)
            found = filter_.response(sweep=SWEEP)
            delta = 100 * filter_.delta()
            log(f"  code {code:2d}: Q {found['q']:.3f}, f0 {found['f0'] / 1e6:.2f} MHz, delta {delta:.3f} %")
            rows.append([code, found["q"], found["f0"] / 1e6, found["gain_db"], delta, found["q"] < 0])
    finally:
        filter_.close()

    filter_bench.write_points(folder / "codes_points.txt", COLUMNS, rows)
    code, q, f0 = np.array(rows)[:, :3].T
    first, last, oscillating = filter_bench.code_window(code, q, *Q_LIMITS)
    stable = q > 0
    nearest = int(code[stable][np.argmin(np.abs(q[stable] - filter_bench.TARGET_Q))])
    report({
        "vtune_v": vtune,
        "q_code0": q[0],
        "q_code15": q[-1],
        "first_code_in_limits": first,
        "last_code_in_limits": last,
        "nearest_code": nearest,
        "oscillating_codes": len(oscillating),
        "f0_spread_mhz": np.ptp(f0),
    })


if __name__ == "__main__":
    run_bench("codes", main)
