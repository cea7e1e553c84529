"""Q trim at 27 C and 3.3 V, then vtune alone retuned at the corner."""

import os
import sys

import measure
import search
from session import Session, SimulationError, environment, write_deck

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TARGET_F0 = 200e6
TARGET_Q = 8.0
F0_TOLERANCE = 0.1e6
VTUNE_RANGE = (1.2, 1.8)
CODES = range(16)
SEARCH_COUNT = 24

DECK_BODY = """
.param tone1=0 tone2=0
Vsupply vdd 0 {vdd}
Vlogic vccd 0 {vccd}
Vtune vtune_source 0 {vtune_v}
Vin drive tone_mid dc 0 ac {in_ac} sin(0 {tone1} 200e6)
Vin2 tone_mid 0 dc 0 sin(0 {tone2} 202e6)
xcode sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd 0 code_select code={code}
"""


def log(message):
    print(message, file=sys.stderr, flush=True)


class Filter:
    """The analog top in one ngspice session, so every step keeps one mismatch draw."""

    def __init__(self, folder, name="filter", extra=""):
        deck = write_deck(folder, f"{name}.sp", f"gmc_bpf {name} bench", DECK_BODY + extra)
        self.session = Session(deck, folder / f"{name}.log")
        self.params = {}
        self.temp = None
        self.evaluations = 0

    def set(self, temp=None, **params):
        """Apply parameters, reload, and hold the trim temperature where asked."""
        self.params.update(params)
        self.temp = temp
        commands = [f"alterparam {key}={float(value)!r}" for key, value in self.params.items()]
        commands.append("reset")
        if temp is not None:
            commands.append(f"option temp={temp}")
        self.session.run(*commands)

    def response(self, coarse=False):
        """Resonance from a sweep around the target, or from a wide one while searching."""
        self.evaluations += 1
        sweep = "dec 200 20e6 600e6" if coarse else "lin 321 120e6 280e6"
        self.session.run(f"ac {sweep}", "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))")
        data = self.session.table("response", "response")
        return measure.resonance(data[:, 0], data[:, 1] + 1j * data[:, 2], need_q=not coarse)

    def offset(self):
        self.session.run("op")
        return self.session.value("v(outp) - v(outn)")

    def tune(self, near=None):
        """vtune for f0 at the target, first within 80 mV of a known point."""
        def f0(vtune):
            self.set_vtune(vtune)
            return self.response(coarse=True)["f0"]

        ranges = [VTUNE_RANGE]
        if near is not None:
            ranges.insert(0, (max(VTUNE_RANGE[0], near - 0.08), min(VTUNE_RANGE[1], near + 0.08)))
        for low, high in ranges:
            try:
                vtune, _, _ = search.solve_rising(f0, low, high, TARGET_F0, F0_TOLERANCE, SEARCH_COUNT)
                break
            except search.SearchError as error:
                if (low, high) == VTUNE_RANGE:
                    raise
                log(f"retune outside {low:.3f} to {high:.3f} V: {error}")
        self.set_vtune(vtune)
        return vtune, self.response()

    def set_vtune(self, vtune):
        """Move the tuning pin without a reload."""
        self.params["vtune_v"] = vtune
        self.session.run(f"alter @vtune[dc]={float(vtune)!r}")

    def close(self):
        self.session.close()


def trim(filter_, corner_vdd):
    """Run the trim procedure and return its figures."""
    # find code and vtune at the trim condition
    log(f"trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
    filter_.set(temp=TRIM_TEMP, vdd=TRIM_VDD, code=8)
    vtune, _ = filter_.tune()
    tuned = {}

    def inverse_q(code):
        filter_.set(temp=TRIM_TEMP, code=code)
        tuned[code] = filter_.tune(near=vtune)
        q = tuned[code][1]["q"]
        log(f"  code {code:2d}: vtune {tuned[code][0]:.4f} V, Q {q:.3f}")
        return 1.0 / q

    code, trim_q, _ = search.nearest_code(inverse_q, CODES, TARGET_Q)
    trim_vtune = tuned[code][0]
    filter_.set(temp=TRIM_TEMP, code=code, vtune_v=trim_vtune)
    trim_offset = filter_.offset()
    log(f"kept code {code}, vtune {trim_vtune:.4f} V, Q {trim_q:.3f}")

    # retune vtune alone at the corner's own supply and temperature
    filter_.set(temp=None, vdd=corner_vdd)
    vtune, found = filter_.tune(near=trim_vtune)
    log(f"at the corner: vtune {vtune:.4f} V, Q {found['q']:.3f}, gain {found['gain_db']:.3f} dB")

    # repeat the trim point to show the mismatch draw was kept
    filter_.set(temp=TRIM_TEMP, vdd=TRIM_VDD, vtune_v=trim_vtune)
    repeat_q = filter_.response()["q"]
    repeat_offset = filter_.offset()
    filter_.set(temp=None, vdd=corner_vdd, vtune_v=vtune)
    figures = {
        "q": found["q"],
        "gain_db": found["gain_db"],
        "vtune_v": vtune,
        "f0_mhz": found["f0"] / 1e6,
        "trim_q": trim_q,
        "trim_vtune_v": trim_vtune,
        "trim_offset_uv": trim_offset * 1e6,
        "repeat_offset_uv": repeat_offset * 1e6,
        "repeat_q_change": abs(repeat_q - trim_q),
    }
    figures = {name: float(value) for name, value in figures.items()}
    figures.update(code=int(code), ac_runs=filter_.evaluations)
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_bench(name, main):
    """Run a command bench, exiting non-zero with one line when any step fails."""
    try:
        main()
    except (SimulationError, search.SearchError, ValueError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    _, _, folder = environment()
    filter_ = Filter(folder)
    try:
        report(trim(filter_, float(os.environ["SIGNOFF_VDD"])))
    finally:
        filter_.close()


if __name__ == "__main__":
    run_bench("trim", main)
