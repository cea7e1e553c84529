"""IM3 against tone level at the pads, after trim."""

import os

import numpy as np

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench, trim
from im3 import pad_division, two_tones


LEVELS_MV = (5, 10, 20, 40)
COLUMNS = ("tone_mv", "im3_dbc", "tone_pad_mv", "tone_out_mv")


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "tones")
    rows = []
    try:
        figures = trim(filter_, float(os.environ["SIGNOFF_VDD"]))
        division = pad_division(filter_.session)
        for level in LEVELS_MV:
            found = two_tones(filter_, 1e-3 * level / division, name=f"tones_{level}mv")
            log(f"{level} mV a tone: IM3 {found['im3_dbc']:.2f} dBc, {found['tone_pad_mv']:.2f} mV at the pads")
            rows.append((level, found["im3_dbc"], found["tone_pad_mv"], found["tone_out_mv"]))
    finally:
        filter_.close()

    filter_bench.write_points(folder / "tones_points.txt", COLUMNS, rows)
    level, im3, pad, _ = np.array(rows).T
    figures_out = {f"im3_{int(mv)}mv_dbc": value for mv, value in zip(level, im3)}
    figures_out.update(
        slope_db_per_db=filter_bench.log_slope(pad, im3),
        q=figures["q"],
        code=figures["code"],
        vtune_v=figures["vtune_v"],
    )
    report(figures_out)


if __name__ == "__main__":
    run_bench("tones", main)
