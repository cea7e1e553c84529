"""Datasheet plot of the filter response, from the tuning and trim benches at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "figures" / "response_tt.png"


def load(path):
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], 20 * np.log10(np.abs(data[:, 1] + 1j * data[:, 2]))


def main():
    curves = [
        (RUNS / "gmc_bpf.sim.tuning/spec/tuning/tt/tuning_1.2.txt", "vtune 1.2 V, code 8"),
        (RUNS / "gmc_bpf.sim.trim/spec/trim/tt/response.txt", "trimmed, f0 200 MHz"),
        (RUNS / "gmc_bpf.sim.tuning/spec/tuning/tt/tuning_1.8.txt", "vtune 1.8 V, code 8"),
    ]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path, label in curves:
        print(f"reading {path.relative_to(ROOT)}")
        freq, gain = load(path)
        axes.plot(freq / 1e6, gain, label=label)
    axes.set_xlim(60, 400)
    axes.set_ylim(-20, 25)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain from the pads (dB)")
    axes.set_title("gmc_bpf at tt, extracted core, signoff sim of the tuning and trim benches", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        print(f"plot_response: {error}; run the tuning and trim benches at tt first", file=sys.stderr)
        sys.exit(1)
