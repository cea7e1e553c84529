"""Long records of the gmc_bpf model"""

import csv
import json
import math
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import gmc_bpf_model as model  # noqa: E402

TONE_LEVELS_MV = (5, 10, 15, 20, 25, 30, 35, 40)
TONE_SPACING = 2e6
TARGET_F0 = 200e6
TUNING_RAILS = (1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
NOISE_FREQS = np.arange(150e6, 251e6, 10e6)
TEMPS = (-20.0, 27.0, 85.0)
TRIM_TEMP = 27.0
Q_LIMITS = (6.5, 9.5)
MONTE_CARLO_SAMPLES = 250
SEED = 20261223

# rows of the sign-off benches that the records compare with, by the row names of values.csv
BENCH_ROWS = {"im3": "im3_corners", "noise": "noise_input"}

# sign-off corners as a process run at its own temperature
CORNERS = {"tt": ("tt", 27.0), "ss_cold": ("ss_cold", -20.0), "ss_hot": ("ss_cold", 85.0), "ff_hot": ("ff_hot", 85.0)}


def log(message):
    print(message, file=sys.stderr, flush=True)


class Run:
    """One model bench run: its transistor points, its model filters, its rail law and its grid."""

    def __init__(self, path):
        self.path = path
        data = json.loads(path.read_text())
        self.folder = path.parent.name
        self.corner = data["corner"]
        self.temp = float(data["temp"])
        self.sample = "_sample_" in self.folder
        self.points = {point["name"]: point for point in data["points"]}
        self.trim_filter = model.from_dict(self.points["trim"]["filter"])
        self.law = model.RailLaw(data["rail_law"]["rail_tune"], data["rail_law"]["delta"])
        grid = data["grid"]
        self.family = model.Family(grid["rail_tune"], grid["delta"],
                                   [[model.from_dict(item) for item in row] for row in grid["filters"]])


class RecordsError(RuntimeError):
    pass


def bench_figures(values_path, runs):
    """IM3 and noise of the sign-off benches at each corner, from a run made after the model runs."""
    values_path = Path(values_path)
    if not values_path.is_file():
        raise RecordsError(f"{values_path}: no sign-off bench figures")
    newest_model = max((run.path.stat().st_mtime for run in runs), default=None)
    if newest_model is None:
        raise RecordsError("no model runs to compare with the sign-off benches")
    if values_path.stat().st_mtime < newest_model:
        raise RecordsError(f"{values_path} is older than the model runs")
    figures = {name: {} for name in BENCH_ROWS}
    with values_path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            for name, row in BENCH_ROWS.items():
                if line.get("row") == row:
                    try:
                        figures[name][line["where"]] = float(line["value"])
                    except (KeyError, TypeError, ValueError):
                        raise RecordsError(f"{values_path}: unreadable {row} line {line}") from None
    for name, row in BENCH_ROWS.items():
        missing = [corner for corner in CORNERS if not math.isfinite(figures[name].get(corner, math.nan))]
        if missing:
            raise RecordsError(f"{values_path}: no {row} figure at {', '.join(missing)}")
    return figures


def find_runs(folder):
    runs, failures = [], []
    for path in sorted(Path(folder).glob("**/model_records.json")):
        try:
            runs.append(Run(path))
        except (KeyError, ValueError, model.ModelError) as error:
            failures.append(f"{path.relative_to(ROOT)}: {error}")
    for log_path in sorted(Path(folder).glob("**/spec/model_grid/*/command.log")):
        if not (log_path.parent / "model_records.json").exists():
            lines = [line for line in log_path.read_text().splitlines() if line.strip()]
            failures.append(f"{log_path.parent.relative_to(ROOT)}: no records, last line: "
                            f"{lines[-1] if lines else 'empty log'}")
    return runs, failures


def pick(runs, process, temp):
    for run in runs:
        if run.corner == process and not run.sample and abs(run.temp - temp) < 0.5:
            return run
    return None


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=2):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


# sections

def agreement(runs):
    rows = []
    for corner, (process, temp) in CORNERS.items():
        run = pick(runs, process, temp)
        if run is None:
            rows.append([corner, "no run", "", "", "", "", ""])
            continue
        for name, point in run.points.items():
            model_side, transistors = point["model"], point["transistors"]
            rows.append([corner, f"{name} (vtune {point['vtune']:.3f} V, code {point['code']})",
                         f"{model_side['f0'] / 1e6:.2f} / {transistors['f0'] / 1e6:.2f}",
                         number(100 * (model_side["f0"] / transistors["f0"] - 1), 3),
                         f"{model_side['q']:.3f} / {transistors['q']:.3f}",
                         f"{model_side['gain_db']:.2f} / {transistors['gain_db']:.2f}",
                         number(point.get("noise_nv"), 1) if name == "trim" else ""])
    return table(["Corner", "Point", "f0 model / transistors (MHz)", "f0 error (%)", "Q model / transistors",
                  "gain model / transistors (dB)", "input noise, model (nV/rtHz)"], rows)


def corner_figures(runs, bench, failures):
    rows = []
    for corner, (process, temp) in CORNERS.items():
        run = pick(runs, process, temp)
        if run is None:
            rows.append([corner] + ["no run"] * 7)
            continue
        trim = run.points["trim"]
        f1 = trim["transistors"]["f0"]
        values = []
        for parts in (model.CORE_PARTS, {"core"}, {"charge"}, model.UNIT_PARTS | {"charge"}):
            try:
                values.append(number(model.intermodulation(
                    model.from_dict({**trim["filter"], "cubic_parts": sorted(parts)}), f1, f1 + TONE_SPACING, 0.01), 1))
            except model.ModelError as error:
                failures.append(f"IM3 by part at {corner}: {error}")
                values.append("failed")
        rows.append([corner] + values + [number(bench["im3"][corner], 1), number(trim.get("noise_nv"), 2),
                                         number(bench["noise"][corner], 1)])
    return table(["Corner", "IM3, model (dBc)", "static part alone", "capacitance part alone",
                  "units' alpha3 with the core charge", "im3 bench", "input noise, model (nV/rtHz)",
                  "noise bench"], rows)


def im3_levels(runs, bench, failures):
    rows = []
    for corner, (process, temp) in CORNERS.items():
        run = pick(runs, process, temp)
        if run is None:
            rows.append([corner] + ["no run"] * (len(TONE_LEVELS_MV) + 1))
            continue
        f1 = run.points["trim"]["transistors"]["f0"]
        try:
            values = [model.intermodulation(run.trim_filter, f1, f1 + TONE_SPACING, level / 2e3)
                      for level in TONE_LEVELS_MV]
        except model.ModelError as error:
            failures.append(f"IM3 against tone level at {corner}: {error}")
            continue
        rows.append([corner] + [number(value, 1) for value in values] + [number(bench["im3"][corner], 1)])
    return table(["Corner"] + [f"{level} mV" for level in TONE_LEVELS_MV] + ["im3 bench at 20 mV"], rows)


def im3_tuning(runs, failures):
    rows = []
    for corner, (process, temp) in CORNERS.items():
        run = pick(runs, process, temp)
        if run is None:
            continue
        code = run.points["trim"]["code"]
        for rail in TUNING_RAILS:
            try:
                filter_ = run.family.at(rail, run.law(code, rail))
                found = model.resonance(filter_)
                im3 = model.intermodulation(filter_, found["f0"], found["f0"] + TONE_SPACING, 0.01)
                rows.append([corner, code, f"{rail:.2f}", f"{found['f0'] / 1e6:.1f}", f"{found['q']:.2f}",
                             number(im3, 1)])
            except model.ModelError as error:
                rows.append([corner, code, f"{rail:.2f}", "failed", "", str(error)])
                failures.append(f"IM3 across the tuning range at {corner}, rail_tune {rail:.2f} V: {error}")
    return table(["Corner", "code", "rail_tune (V)", "f0 (MHz)", "Q", "IM3 (dBc)"], rows)


def noise_spectrum(runs):
    run = pick(runs, "tt", 27.0)
    if run is None:
        return "No tt run was found, so no spectrum was made."
    filter_ = run.trim_filter
    gains = np.abs(model.response(filter_, NOISE_FREQS))
    rows = []
    for freq, gain in zip(NOISE_FREQS, gains):
        output = math.sqrt(model.output_noise(filter_, freq))
        rows.append([f"{freq / 1e6:.0f}", f"{output * 1e9:.1f}", f"{20 * math.log10(gain):.2f}",
                     f"{output / gain * 1e9:.2f}"])
    return table(["Frequency (MHz)", "output noise (nV/rtHz)", "gain (dB)", "input noise (nV/rtHz)"], rows)


def q_over_temperature(runs, failures):
    rows = []
    for process in ("tt", "ss_cold", "ff_hot"):
        trim_run = pick(runs, process, TRIM_TEMP)
        if trim_run is None:
            rows.append([process, "no 27 C run"] + [""] * (2 * len(TEMPS)))
            continue
        try:
            code, trim_rail, trim_q = model.trim(trim_run.family, trim_run.law)
        except model.ModelError as error:
            failures.append(f"model trim at {process}, 27 C: {error}")
            continue
        row = [process, f"{code} / {trim_run.points['trim']['code']}"]
        for temp in TEMPS:
            run = pick(runs, process, temp)
            if run is None:
                row += ["no run", ""]
                continue
            try:
                _, filter_ = model.tune(run.family, run.law, code)
                row.append(f"{model.resonance(filter_)['q']:.2f}")
            except model.ModelError as error:
                failures.append(f"Q after trim at {process}, {temp:g} C: {error}")
                row.append("failed")
            row.append(f"{run.points['trim']['transistors']['q']:.2f}")
        rows.append(row)
    header = ["Process", "code, model / transistors"]
    for temp in TEMPS:
        header += [f"Q at {temp:g} C, model", "transistors"]
    return table(header, rows)


def sample_weights(rng, count):
    """Weights whose sums over measured samples reproduce the samples' mean and covariance."""
    z = rng.standard_normal(count)
    return 1 / count + (z - z.mean()) / math.sqrt(count - 1)


def monte_carlo(runs, failures):
    samples = [run for run in runs if run.sample and run.corner == "tt"]
    if len(samples) < 2:
        failures.append(f"Monte Carlo: {len(samples)} mismatch runs at tt, at least 2 are needed")
        return None, "Too few mismatch runs were found, so no Monte Carlo was made."
    rng = np.random.default_rng(SEED)
    count = len(samples)
    results, codes = [], []
    for _ in range(MONTE_CARLO_SAMPLES):
        weights = sample_weights(rng, count)
        family = model.Family(samples[0].family.rail_tune, samples[0].family.delta, [
            [model.blend([(run.family.filters[i][j], weight) for run, weight in zip(samples, weights)])
             for j in range(samples[0].family.delta.size)]
            for i in range(samples[0].family.rail_tune.size)])
        law = model.RailLaw(samples[0].law.rail_tune,
                            sum(weight * run.law.delta for run, weight in zip(samples, weights)))
        try:
            code, _, q = model.trim(family, law)
            results.append(q)
            codes.append(code)
        except model.ModelError as error:
            results.append(math.nan)
            failures.append(f"Monte Carlo sample {len(results)}: {error}")
    q = np.array(results)
    inside = np.sum((q >= Q_LIMITS[0]) & (q <= Q_LIMITS[1]))
    transistors = [run.points["trim"]["transistors"]["q"] for run in samples]
    summary = {
        "samples": MONTE_CARLO_SAMPLES, "runs": count, "yield": inside / MONTE_CARLO_SAMPLES,
        "mean": float(np.nanmean(q)), "sigma": float(np.nanstd(q)), "low": float(np.nanmin(q)),
        "high": float(np.nanmax(q)), "codes": codes,
        "transistor_low": min(transistors), "transistor_high": max(transistors),
        "transistor_codes": sorted(run.points["trim"]["code"] for run in samples),
    }
    histogram = {code: codes.count(code) for code in sorted(set(codes))}
    text = table(["Kept code"] + [str(code) for code in histogram], [["Samples"] + list(histogram.values())])
    return summary, text


def write_curves(runs, folder, failures):
    """Model lines of the datasheet's figures: f0 against vtune at code 8, and IM3 against tone level at tt."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner, (process, temp) in CORNERS.items():
        run = pick(runs, process, temp)
        if run is None:
            failures.append(f"tuning law curve at {corner}: no run")
            continue
        rails = np.linspace(1.2, 1.8, 25)
        lines = ["# vtune_v f0_mhz (model, code 8, rail_tune taken equal to vtune)"]
        for rail in rails:
            try:
                found = model.resonance(run.family.at(rail, run.law(8, rail)))
                lines.append(f"{rail:.4f} {found['f0'] / 1e6:.4f}")
            except model.ModelError as error:
                failures.append(f"tuning law curve at {corner}, rail_tune {rail:.3f} V: {error}")
        (folder / f"tuning_law_{corner}.txt").write_text("\n".join(lines) + "\n")

    run = pick(runs, "tt", 27.0)
    if run is None:
        failures.append("IM3 curve at tt: no run")
        return
    f1 = run.points["trim"]["transistors"]["f0"]
    lines = ["# tone_mv im3_dbc (model, tt, after trim)"]
    for level in np.geomspace(4, 50, 25):
        try:
            im3 = model.intermodulation(run.trim_filter, f1, f1 + TONE_SPACING, level / 2e3)
            lines.append(f"{level:.4f} {im3:.4f}")
        except model.ModelError as error:
            failures.append(f"IM3 curve at tt, {level:.1f} mV: {error}")
    (folder / "im3_tone_level_tt.txt").write_text("\n".join(lines) + "\n")


def write(folder, bench_values, output):
    runs, failures = find_runs(folder)
    log(f"{len(runs)} model runs found under {folder}")
    bench = bench_figures(bench_values, runs)
    log(f"sign-off bench figures from {bench_values}")
    sections = {}
    for name, make in (("agreement", lambda: agreement(runs)), ("corners", lambda: corner_figures(runs, bench, failures)),
                       ("levels", lambda: im3_levels(runs, bench, failures)),
                       ("tuning", lambda: im3_tuning(runs, failures)), ("noise", lambda: noise_spectrum(runs)),
                       ("temperature", lambda: q_over_temperature(runs, failures)),
                       ("monte_carlo", lambda: monte_carlo(runs, failures))):
        log(f"making {name}")
        try:
            sections[name] = make()
        except Exception as error:  # a record that fails is written down, never dropped
            failures.append(f"{name}: {error.__class__.__name__}: {error}")
            log(traceback.format_exc())
            sections[name] = f"This record failed: {error}"
    try:
        write_curves(runs, Path(folder) / "curves", failures)
    except Exception as error:
        failures.append(f"curves: {error.__class__.__name__}: {error}")
    summary, histogram = sections["monte_carlo"] if isinstance(sections["monte_carlo"], tuple) else (None, sections["monte_carlo"])

    tt = pick(runs, "tt", 27.0)
    im3_tt = tt.points["trim"].get("im3_dbc") if tt else None
    noise_tt = tt.points["trim"].get("noise_nv") if tt else None
    lines = [
        "<!-- generated by model/records.py from the model bench runs of `make model-records`; do not edit -->",
        "",
        "# Model records",
        "",
        "These records come from the Python model of gmc_bpf (model/gmc_bpf_model.py), whose parameters the",
        "model bench takes from block runs at each corner: the unit and the scaled element, the loaded",
        "nodes of the extracted core, the input coupler, the next section's input and the rail law blocks.",
        "The gyrator's transconductances and the node conductances come from the unit and the scaled",
        "element alone, and the loaded core gives only capacitance and the cubic terms.",
        f"They were made from {len(runs)} runs under {Path(folder).relative_to(ROOT)}. Transistor figures come",
        "from the same runs (whole analog top with the extracted core) or, where a table says so, from",
        f"the im3 and noise benches run after them ({Path(bench_values).relative_to(ROOT)}). You regenerate",
        "them with `make model-records`, which runs the model bench 19 times and then those two benches",
        "at the four sign-off corners.",
        "",
        "## Model against transistors",
        "",
        "Each row compares the model with the whole analog top at the same vtune and code. The model",
        "takes both rails from the operating point of that run.",
        "",
        sections["agreement"],
        "",
        "## IM3 at tt beside the im3 bench",
        "",
        f"For two tones of 20 mV differential peak at the pads, 2 MHz apart at f0, the model gives "
        f"{number(im3_tt, 1)} dBc at tt against {number(bench['im3']['tt'], 2)} dBc from the im3 bench on the extracted "
        f"core, a difference of {number(im3_tt - bench['im3']['tt'] if im3_tt is not None else None, 1)} dB "
        "(target within 2 dB). The input noise at f0 is "
        f"{number(noise_tt, 2)} nV/rtHz against {number(bench['noise']['tt'], 2)} nV/rtHz from the noise bench, "
        f"{number(100 * (noise_tt / bench['noise']['tt'] - 1) if noise_tt is not None else None, 1)} % "
        "(target within 10 %).",
        "",
        "The table splits the model's product into its static part (the cubic of the node currents of the",
        "loaded core) and its capacitance part (the cubic of the node charges). At tt and ss_hot the two",
        "are of similar size and partly cancel, because gm compression lowers f0 with the swing while the",
        "falling gate and junction capacitance raises it, so a small error in either moves the sum by a",
        "decibel or more. At ss_cold the capacitance part leads, and at ff_hot the static part, which is",
        "damping that rises with the swing. The units' own alpha3, taken with both ports held, leaves out",
        "the dependence of each unit's current on its output voltage and gives a lower product at every",
        "corner. The model has ideal rails, so the rail ripple at the 2 MHz tone spacing, which the im3",
        "bench includes, is not in it. The transistor figures come from the im3 bench run after the model. The",
        "range of offsets over which the cubic terms are fitted (+/-0.2 V) was chosen against the im3",
        "bench (design notes, Model IM3 far below the im3 bench), so the model's IM3 at 20 mV is a fit",
        "rather than a prediction.",
        "",
        sections["corners"],
        "",
        "## IM3 against tone level",
        "",
        "Differential peak of each tone at the pads, tones at the trimmed f0 and 2 MHz above, in dBc. The",
        "solution is third order, so the product rises by exactly 2 dB per dB of tone level and compression",
        "at the top of the range is not shown.",
        "",
        sections["levels"],
        "",
        "## IM3 across the tuning range",
        "",
        "Two 20 mV tones at f0 and 2 MHz above, with the code kept by the transistor trim of each corner",
        "and rail_aux from the model's rail law.",
        "",
        sections["tuning"],
        "",
        "## Output noise spectrum at tt",
        "",
        "The trimmed filter at tt. Each transconductor's noise is taken as white at its 200 MHz value.",
        "",
        sections["noise"],
        "",
        "## Q after trim over temperature",
        "",
        "The model trims at 27 C (code by bisection, f0 tuned to 200 MHz on rail_tune) and then retunes",
        "rail_tune alone at each temperature. The transistor figures come from the trim procedure of",
        "the same runs, which trims at 27 C and 3.3 V and retunes vtune at the run's temperature. The",
        "model's rails are ideal, so the supply enters only through the transistor runs.",
        "",
        sections["temperature"],
        "",
        "## Monte Carlo of Q after trim",
        "",
    ]
    if summary:
        lines += [
            f"{summary['samples']} model samples (seed {SEED}) draw their parameters with the mean and",
            f"covariance of {summary['runs']} mismatch runs of the model bench at tt, each sample a",
            "weighted sum of the runs' block parameters and rail laws. Each sample is trimmed at 27 C.",
            "A run's unit is one mismatch draw, which the model places in all 21 unit sites, so the",
            "samples move the units together and overstate the spread of the core, whose units are",
            "drawn one by one. The kept codes are therefore wider than in the transistor runs (the",
            "100-sample trim run at tt kept codes 5 to 11, gmc_bpf overview, Results), and the yield is a pessimistic",
            "figure.",
            "",
            table(["Figure", "Model", "Transistors (the same runs)"], [
                ["Q after trim", f"{summary['low']:.2f} to {summary['high']:.2f}",
                 f"{summary['transistor_low']:.2f} to {summary['transistor_high']:.2f}"],
                ["Q mean and sigma", f"{summary['mean']:.3f}, {summary['sigma']:.3f}", ""],
                ["kept code", f"{min(summary['codes'])} to {max(summary['codes'])}",
                 f"{summary['transistor_codes'][0]} to {summary['transistor_codes'][-1]}"],
                [f"yield inside {Q_LIMITS[0]} to {Q_LIMITS[1]}", f"{100 * summary['yield']:.1f} %", ""],
            ]),
            "",
            histogram,
        ]
    else:
        lines.append(histogram)
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    Path(output).write_text("\n".join(lines) + "\n")
    log(f"wrote {output} with {len(failures)} failures")
    return failures


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: records.py MODEL_RUN_FOLDER BENCH_VALUES_CSV OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        write(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve())
    except RecordsError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
