"""Output and input-referred noise from 150 to 250 MHz, after trim."""

import os

import numpy as np

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench, trim
from noise import RAIL_PARTS, noise_at


FREQS = np.linspace(150e6, 250e6, 21)
BLOCKS = {
    "core": ("xdut.xcore.",),
    "coupler": ("xdut.xcoupler.",),
    "load": ("xload.",),
    "rails": RAIL_PARTS,
}
COLUMNS = ("freq_mhz", "out_nv", "in_nv", "gain_db", "core_pct", "coupler_pct", "load_pct",
           "rails_pct", "other_pct")


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "spectrum", ".options sparse\n")
    rows = []
    try:
        figures = trim(filter_, float(os.environ["SIGNOFF_VDD"]))
        for freq in FREQS:
            gain, own, _ = noise_at(filter_.session, freq)
            density = sum(own.values()) ** 0.5
            shares = filter_bench.block_shares(own, BLOCKS)
            log(f"{freq / 1e6:.0f} MHz: {density * 1e9:.1f} nV/rtHz out, "
                f"{density / gain * 1e9:.2f} nV/rtHz in, core {shares['core']:.1f} %")
            rows.append([freq / 1e6, density * 1e9, density / gain * 1e9, 20 * np.log10(gain)]
                        + [shares[name] for name in (*BLOCKS, "other")])
    finally:
        filter_.close()

    filter_bench.write_points(folder / "spectrum_points.txt", COLUMNS, rows)
    freq, out, vin = np.array(rows)[:, :3].T
    centre = int(np.argmin(np.abs(freq - 200.0)))
    report({
        "vin_200mhz_nv": vin[centre],
        "out_200mhz_nv": out[centre],
        "out_peak_nv": out.max(),
        "out_peak_mhz": freq[np.argmax(out)],
        "vin_min_nv": vin.min(),
        "vin_max_nv": vin.max(),
        "core_200mhz_pct": rows[centre][4],
        "q": figures["q"],
        "code": figures["code"],
    })


if __name__ == "__main__":
    run_bench("spectrum", main)
