"""Datasheet curves from the runs of make curves."""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from filter_bench import read_points  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "curves"
FIGURES = ROOT / "doc" / "figures"
MODEL_CURVES = ROOT / "build" / "signoff" / "model_records" / "curves"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class MissingRun(RuntimeError):
    pass


def points(bench, corner, columns):
    folder = RUNS / bench / "spec" / bench / corner
    path = folder / f"{bench}_points.txt"
    if not path.exists():
        missing = folder if not folder.is_dir() else path
        raise MissingRun(f"{missing.relative_to(ROOT)} is missing: run make curves first "
                         f"(the {bench} bench at {corner})")
    print(f"reading {path.relative_to(ROOT)}")
    return read_points(path, columns)


def save(figure, name):
    figure.tight_layout()
    path = FIGURES / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def caption(axes, text):
    axes.set_title(text, fontsize=8)


# draw f0 against vtune at each corner
def plot_law():
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        law = points("law", corner, ("vtune_v", "f0_mhz"))
        line = axes.plot(law["vtune_v"], law["f0_mhz"], "o", markersize=3, label=corner)[0]
        model = model_curve(f"tuning_law_{corner}.txt")
        axes.plot(model[:, 0], model[:, 1], "-", linewidth=1, color=line.get_color())
    axes.axhspan(180, 220, color="0.85", zorder=0, label="180 to 220 MHz")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("f0 (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    caption(axes, "Tuning law at code 8: points from the whole circuit with the extracted core\n"
                  "(signoff sim benches/curves.toml law), lines from the Python model (make model-records)")
    save(figure, "tuning_law.png")


# draw Q and f0 against the trim code
def plot_codes():
    codes = points("codes", "tt", ("code", "q", "f0_mhz", "oscillates"))
    figure, axes = plt.subplots(figsize=(6, 3.8))
    stable = codes["oscillates"] == 0
    axes.axhspan(6.5, 9.5, color="0.85", zorder=0, label="Q 6.5 to 9.5")
    axes.plot(codes["code"][stable], codes["q"][stable], marker="o", markersize=4, label="Q")
    if np.any(~stable):
        axes.plot(codes["code"][~stable], np.zeros(np.count_nonzero(~stable)), "rx", markersize=8,
                  label="oscillates (Q < 0)")
        note = "codes marked x oscillate"
    else:
        note = "no code oscillates at this condition"
    axes.set_xlabel("trim code")
    axes.set_ylabel("Q")
    axes.set_xticks(range(16))
    axes.grid(True, alpha=0.3)
    right = axes.twinx()
    right.plot(codes["code"], codes["f0_mhz"], color="tab:green", linestyle="--", marker=".", label="f0")
    right.set_ylabel("f0 (MHz)", color="tab:green")
    lines = axes.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="upper left")
    caption(axes, "Q and f0 against the code at tt, 27 C, 3.3 V, vtune held for 200 MHz at code 8\n"
                  f"extracted core, signoff sim benches/curves.toml codes; {note}")
    save(figure, "trim_codes.png")


# draw the noise spectrum
def plot_spectrum():
    spectrum = points("spectrum", "tt", ("freq_mhz", "out_nv", "in_nv", "core_pct"))
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.plot(spectrum["freq_mhz"], spectrum["out_nv"], marker="o", markersize=3, label="output")
    axes.plot(spectrum["freq_mhz"], spectrum["in_nv"], marker="s", markersize=3, label="input-referred at the pads")
    axes.plot([200], [30], "k^", label="30 nV/rtHz input noise at f0 (specification)")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_ylim(0, 1.45 * spectrum["out_nv"].max())
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    caption(axes, "Noise after trim at tt, extracted core, .noise, signoff sim benches/curves.toml spectrum\n"
                  f"the core gives {spectrum['core_pct'].min():.1f} % or more of the output noise at every point")
    save(figure, "noise_spectrum.png")


def model_curve(name):
    """Two columns of a model curve that make model-records writes."""
    path = MODEL_CURVES / name
    if not path.exists():
        raise MissingRun(f"{path.relative_to(ROOT)} is missing: run make model-records first")
    print(f"reading {path.relative_to(ROOT)}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.relative_to(ROOT)}: expected two finite columns")
    return data


# draw IM3 against tone level, with the model's line when it exists
def plot_tones():
    tones = points("tones", "tt", ("tone_mv", "im3_dbc"))
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.plot(tones["tone_mv"], tones["im3_dbc"], "o", label="transistors, extracted core")
    model = model_curve("im3_tone_level_tt.txt")
    axes.plot(model[:, 0], model[:, 1], "-", color="tab:orange", label="model, make model-records")
    axes.plot([20], [-40], "k^", label="-40 dBc at 20 mV (specification)")
    axes.set_xscale("log")
    axes.set_xticks([5, 10, 20, 40])
    axes.set_xticklabels(["5", "10", "20", "40"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("tone level at the pads (mV differential peak, each tone)")
    axes.set_ylabel("IM3 (dBc)")
    axes.grid(True, alpha=0.3, which="both")
    axes.legend(fontsize=8)
    caption(axes, "IM3, tones at 200 and 202 MHz, tt, after trim, whole circuit with the extracted core\n"
                  "points: signoff sim benches/curves.toml tones; line: Python model")
    save(figure, "im3_tones.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    missing = []
    for plot in (plot_law, plot_codes, plot_spectrum, plot_tones):
        try:
            plot()
        except MissingRun as error:
            missing.append(str(error))
    if missing:
        raise MissingRun("\n".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (MissingRun, OSError, ValueError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        sys.exit(1)
