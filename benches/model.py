"""Model bench: block runs, the Python model and the extracted core side by side."""

import argparse
import json
import math
import os
import sys

import numpy as np

import filter_bench
from filter_bench import ROOT, Filter, Session, environment, log, report, run_bench, trim, write_deck

sys.path.insert(0, str(ROOT / "model"))
import gmc_bpf_model as model  # noqa: E402


VTUNE_POINTS = (1.2, 1.5, 1.8)
CODE = 8
FIT_FREQS = "lin 8 50e6 400e6"
FILTER_SWEEP = "dec 200 5e6 1e9"
HOLD, FREE = 1e-3, 1e12
NOISE_HOLD = 1.0
# differential offsets that reach the peak swing of two 20 mV tones at node 1 and node 2
SWING_LEVELS = (-0.2, 0.0, 0.2)
CUBIC_SPAN = 0.2
CUBIC_STEP = 0.02
TONE_PAD = 0.01
F1, F2 = 200e6, 202e6
GRID_RAILS = (1.15, 1.3, 1.45, 1.6, 1.75, 1.9)
GRID_DELTAS = (-0.035, -0.005)
LADDER_RAILS = (1.2, 1.5, 1.8)

# ports: name, p node, n node, block
PORTS = (
    ("unit_in", "unit_ip", "unit_in", "unit"),
    ("unit_out", "unit_op", "unit_on", "unit"),
    ("scaled_in", "scaled_ip", "scaled_in", "scaled"),
    ("scaled_out", "scaled_op", "scaled_on", "scaled"),
    ("pad", "pad_p", "pad_n", "core"),
    ("gate", "gate_p", "gate_n", "core"),
    ("node1", "node1_p", "node1_n", "core"),
    ("node2", "xcore.node2_p", "xcore.node2_n", "core"),
    ("load", "load_p", "load_n", "load"),
)
CORE_PORTS = ("gate", "node1", "node2")
ALWAYS_HELD = ("pad", "load")

# ports driven together in one AC run; each block sees at most one
EXCITATIONS = (
    ("unit_in", "scaled_in", "pad", "load"),
    ("unit_out", "scaled_out", "gate"),
    ("node1",),
    ("node2",),
)


def port_lines(name, node_p, node_n):
    """Common-mode and differential sources that hold a port through switchable resistors."""
    return f"""
Vcm_{name} cm_{name} 0 dc 0
Vd_{name} d_{name} 0 dc 0 ac 0
Bp_{name} sp_{name} 0 v = v(cm_{name}) + 0.5 * v(d_{name})
Bn_{name} sn_{name} 0 v = v(cm_{name}) - 0.5 * v(d_{name})
Rp_{name} sp_{name} xp_{name} {FREE} noisy=0
Rn_{name} sn_{name} xn_{name} {FREE} noisy=0
Vp_{name} xp_{name} {node_p} 0
Vn_{name} xn_{name} {node_n} 0"""


def deck_body():
    lines = [
        ".param rail_tune_v=1.5 rail_aux_v=1.47",
        "Vrail_tune rail_tune 0 {rail_tune_v}",
        "Vrail_aux rail_aux 0 {rail_aux_v}",
        "",
        "* unit and scaled element, each input tied to its output for the trip point",
        "xunit unit_ip unit_in unit_op unit_on rail_tune rail_aux 0 nauta_ota",
        "Rtie_unit_p unit_ip unit_op 1e8 noisy=0",
        "Rtie_unit_n unit_in unit_on 1e8 noisy=0",
        "xscaled scaled_ip scaled_in scaled_op scaled_on rail_tune rail_aux 0 nauta_ota_scaled",
        "Rtie_scaled_p scaled_ip scaled_op 1e8 noisy=0",
        "Rtie_scaled_n scaled_in scaled_on 1e8 noisy=0",
        "",
        "* input coupler and the extracted core; node 2 is reached by its flattened name",
        "xcoupler pad_p pad_n gate_p gate_n rail_tune 0 input_coupler",
        "xcore gate_p gate_n node1_p node1_n rail_tune rail_aux 0 gmc_resonator",
        "",
        "* next section's input",
        f".include {ROOT}/spice/section_load.spice",
        "xload load_p load_n rail_tune rail_aux 0 section_load",
        "",
        "* port sources",
    ]
    for name, node_p, node_n, _ in PORTS:
        lines.append(port_lines(name, node_p, node_n))
    lines += [
        "",
        "* rail law: divider, offset generator and ladder with an ideal op-amp B",
        "Vlaw_tune law_tune 0 1.5",
        "xlaw_divider law_tune law_hi law_ref 0 divider",
        "xlaw_offset law_tune law_inject 0 offset_generator",
        "xlaw_ladder law_aux law_tap " + " ".join(f"law_sel{bit}" for bit in range(15, -1, -1))
        + " 0 law_inject trim_ladder",
        "Elaw_amp law_aux 0 law_ref law_tap 1e5",
    ]
    for bit in range(16):
        lines.append(f"Vlaw_sel{bit} law_sel{bit} 0 dc 0")
    return "\n".join(lines)


class Blocks:
    """The blocks of the model in one ngspice session, so every step keeps one mismatch draw."""

    def __init__(self, folder):
        deck = write_deck(folder, "blocks.sp", "gmc_bpf model blocks", deck_body(), fixture=False)
        self.session = Session(deck, folder / "blocks.log")
        self.freq = None

    def hold(self, names, resistance):
        self.session.run(*[f"alter @r{side}_{name}[resistance]={resistance!r}"
                           for name in names for side in "pn"])

    def bias(self, rail_tune, rail_aux):
        """Let every port settle free, then hold it at its own operating point."""
        # drop the plots of earlier points, since each later command slows with their number
        self.session.run("destroy all")
        self.session.run(f"alter @vrail_tune[dc]={rail_tune!r}", f"alter @vrail_aux[dc]={rail_aux!r}")
        free = [name for name, *_ in PORTS if name not in ALWAYS_HELD]
        self.hold(free, FREE)
        self.hold(ALWAYS_HELD, HOLD)
        self.session.run("op")
        self.levels = {}
        for name, node_p, node_n, _ in PORTS:
            if name == "pad":
                common, difference = 0.0, 0.0
            elif name == "load":
                common, difference = self.levels["node1"]
            else:
                v_p = self.session.value(f"v({node_p})")
                v_n = self.session.value(f"v({node_n})")
                common, difference = (v_p + v_n) / 2, v_p - v_n
            self.levels[name] = (common, difference)
            self.session.run(f"alter @vcm_{name}[dc]={common!r}", f"alter @vd_{name}[dc]={difference!r}")
        self.hold(free, HOLD)

    def currents(self, driven):
        """Side current into every port per volt of side drive on each driven port."""
        self.session.run(*[f"alter @vd_{name}[acmag]={1.0 if name in driven else 0.0}" for name, *_ in PORTS])
        self.session.run(f"ac {FIT_FREQS}")
        vectors = []
        for name, *_ in PORTS:
            vectors += [f"i(vp_{name})", f"i(vn_{name})"]
        data = self.session.table("currents", *vectors)
        self.freq = data[:, 0]
        out = {}
        # wrdata gives every complex vector its own scale, real and imaginary columns
        for index, (name, *_) in enumerate(PORTS):
            column = 1 + 6 * index
            i_p = data[:, column] + 1j * data[:, column + 1]
            i_n = data[:, column + 3] + 1j * data[:, column + 4]
            out[name] = i_p - i_n
        return out

    def admittances(self):
        """Currents at every port of a block for each of its driven ports, by the driven port."""
        owner = {name: block for name, _, _, block in PORTS}
        measured = {}
        for driven in EXCITATIONS:
            currents = self.currents(driven)
            for name in driven:
                measured[name] = {port: value for port, value in currents.items() if owner[port] == owner[name]}
        self.session.run(*[f"alter @vd_{name}[acmag]=0" for name, *_ in PORTS])
        return measured

    def cubic(self, driven, sensed):
        """Side current at sensed against side voltage at driven, swept about the operating point."""
        _, difference = self.levels[driven]
        low, high = difference - CUBIC_SPAN, difference + CUBIC_SPAN
        self.session.run(f"dc vd_{driven} {low!r} {high!r} {CUBIC_STEP!r}")
        data = self.session.table("cubic", f"i(vp_{sensed})", f"i(vn_{sensed})")
        self.session.run(f"alter @vd_{driven}[dc]={difference!r}")
        side_voltage = (data[:, 0] - difference) / 2
        side_current = (data[:, 1] - data[:, 3]) / 2
        fit = filter_bench.power_fit(side_voltage, side_current, (0, 1, 2, 3, 4, 5))
        return fit[1], fit[3]

    def swing(self):
        """Cubic charge and current of node 1 and node 2, from their admittances at differential offsets of both."""
        ports = ("node1", "node2")
        centre = {port: self.levels[port][1] for port in ports}
        v1, v2, capacitances, conductances = [], [], [], []
        for level1 in SWING_LEVELS:
            for level2 in SWING_LEVELS:
                self.session.run(f"alter @vd_node1[dc]={centre['node1'] + level1!r}",
                                 f"alter @vd_node2[dc]={centre['node2'] + level2!r}")
                capacitance, conductance = np.empty((2, 2)), np.empty((2, 2))
                for column, driven in enumerate(ports):
                    currents = self.currents((driven,))
                    for row, sensed in enumerate(ports):
                        fit = filter_bench.admittance_fit(self.freq, currents[sensed])
                        conductance[row, column], capacitance[row, column] = fit[0], fit[1]
                v1.append(level1 / 2)
                v2.append(level2 / 2)
                capacitances.append(capacitance)
                conductances.append(conductance)
        self.session.run(*[f"alter @vd_{port}[dc]={centre[port]!r}" for port in ports],
                         *[f"alter @vd_{port}[acmag]=0" for port in ports])
        v1, v2 = np.array(v1), np.array(v2)
        return (filter_bench.cubic_fit(v1, v2, capacitances, model.CHARGE_TERMS),
                filter_bench.cubic_fit(v1, v2, conductances, model.CHARGE_TERMS))

    def noise(self, port, source):
        """Output noise current of a held port, (i_p - i_n) density squared, A^2/Hz at 200 MHz.

        The hold resistors are noiseless, so only the block's devices make the noise.
        """
        node_p, node_n = [(p, n) for name, p, n, _ in PORTS if name == port][0]
        self.hold([port], NOISE_HOLD)
        self.session.run(f"alter @vd_{source}[acmag]=1",
                         f"noise v({node_p},{node_n}) vd_{source} lin 1 200e6 200e6 1")
        density = self.session.value("onoise_spectrum")
        self.session.run(f"alter @vd_{source}[acmag]=0")
        self.hold([port], HOLD)
        return (density / NOISE_HOLD) ** 2

    def rail_law(self, vccd):
        """delta for every code at each ladder rail, from DC sweeps of the rail law blocks."""
        table = np.empty((16, len(LADDER_RAILS)))
        step = LADDER_RAILS[1] - LADDER_RAILS[0]
        for code in range(16):
            self.session.run(*[f"alter @vlaw_sel{bit}[dc]={vccd if bit == code else 0.0!r}" for bit in range(16)])
            self.session.run(f"dc vlaw_tune {LADDER_RAILS[0]!r} {LADDER_RAILS[-1]!r} {step!r}",
                             "let law_delta = v(law_aux) / v(law_tune) - 1")
            data = self.session.table("law", "law_delta")
            if not np.allclose(data[:, 0], LADDER_RAILS, atol=1e-6):
                raise ValueError("rail law: the sweep did not land on the ladder rails")
            table[code] = data[:, 1]
        return table

    def close(self):
        self.session.close()


def transconductor(measured, port_in, port_out, freq, cubic_in, cubic_out, noise):
    y11 = filter_bench.admittance_fit(freq, measured[port_in][port_in])
    y21 = filter_bench.admittance_fit(freq, measured[port_in][port_out])
    y12 = filter_bench.admittance_fit(freq, measured[port_out][port_in])
    y22 = filter_bench.admittance_fit(freq, measured[port_out][port_out])
    return model.Transconductor(
        gm=y21[0], cgd=-y21[1], g_in=y11[0], c_in=y11[1], g_reverse=y12[0], c_reverse=y12[1],
        g_out=y22[0], c_out=y22[1], alpha3=cubic_in[1], g3_out=cubic_out[1], noise=noise)


def measure_point(blocks, rail_tune, rail_aux, nonlinear=True):
    """Model parameters at one rail pair, from the unit, the scaled element, the core and the load."""
    blocks.bias(rail_tune, rail_aux)
    measured = blocks.admittances()
    freq = blocks.freq
    cubic = {}
    noise = {"unit_out": 0.0, "scaled_out": 0.0}
    for block in ("unit", "scaled"):
        if nonlinear:
            cubic[block] = (blocks.cubic(f"{block}_in", f"{block}_out"), blocks.cubic(f"{block}_out", f"{block}_out"))
            noise[f"{block}_out"] = blocks.noise(f"{block}_out", f"{block}_in")
        else:
            cubic[block] = ((0.0, 0.0), (0.0, 0.0))
    unit = transconductor(measured, "unit_in", "unit_out", freq, *cubic["unit"], noise["unit_out"])
    scaled = transconductor(measured, "scaled_in", "scaled_out", freq, *cubic["scaled"], noise["scaled_out"])

    # core admittance at the gate, node 1 and node 2, less what the units give
    core_g = np.zeros((3, 3))
    core_c = np.zeros((3, 3))
    worst = 0.0
    for column, driven in enumerate(CORE_PORTS):
        for row, sensed in enumerate(CORE_PORTS):
            g, c, misfit = filter_bench.admittance_fit(freq, measured[driven][sensed])
            core_g[row, column], core_c[row, column] = g, c
            worst = max(worst, misfit)
    if core_c[2, 2] < 0.1 * core_c[1, 1]:
        raise ValueError(f"node 2 of the core shows {core_c[2, 2] * 1e15:.1f} fF, so its flattened name was not reached")
    pad_g, pad_c = np.zeros(3), np.zeros(3)
    for row, sensed in enumerate(CORE_PORTS):
        pad_g[row], pad_c[row], _ = filter_bench.admittance_fit(freq, measured["pad"][sensed])
    load_g, load_c, _ = filter_bench.admittance_fit(freq, measured["load"]["load"])
    bare = model.Filter(unit=unit, scaled=scaled, passive_g=np.zeros((3, 3)), passive_c=np.zeros((3, 3)),
                        pad_g=pad_g, pad_c=pad_c, load_g=0.0, load_c=0.0)
    units_g = model.unit_matrix(bare, 0.0).real
    units_c = (model.unit_matrix(bare, 1.0) - model.unit_matrix(bare, 0.0)).imag

    # Take only capacitance from the core, as wiring and MIM, and the coupler's bias conductance
    # at the gate. The nodes' conductances and the gyrator's transconductances come from the
    # units alone, so the model does not simply hand back the core's own admittance.
    passive_g = np.zeros((3, 3))
    passive_g[0, 0] = core_g[0, 0] - units_g[0, 0]
    residual = np.abs(core_g - units_g)[1:, 1:].max()

    charge = current = np.zeros((2, len(model.CHARGE_TERMS)))
    if nonlinear:
        charge, current = blocks.swing()
    return model.Filter(
        unit=unit, scaled=scaled, passive_g=passive_g, passive_c=core_c - units_c,
        pad_g=pad_g, pad_c=pad_c, load_g=load_g, load_c=load_c, charge_cubic=charge, current_cubic=current,
        rail_tune=rail_tune, rail_aux=rail_aux,
        labels={"core_misfit": worst, "conductance_residual": residual, "c1": core_c[1, 1], "c2": core_c[2, 2], "g1": core_g[1, 1],
                "g2": core_g[2, 2], "k_in": abs(pad_c[0] / core_c[0, 0])})


def grid_row(blocks, rail):
    """Filters at one rail_tune over the grid deltas; the cubic terms and noise come from the first delta."""
    first = measure_point(blocks, rail, rail * (1 + GRID_DELTAS[0]))
    row = [first]
    for delta in GRID_DELTAS[1:]:
        values = dict(measure_point(blocks, rail, rail * (1 + delta), nonlinear=False).__dict__)
        values.update(charge_cubic=first.charge_cubic, current_cubic=first.current_cubic)
        for name in ("unit", "scaled"):
            own = dict(values[name].__dict__)
            own.update({key: getattr(getattr(first, name), key) for key in ("alpha3", "g3_out", "noise")})
            values[name] = model.Transconductor(**own)
        row.append(model.Filter(**values))
    return [model.to_dict(filter_) for filter_ in row]


def transistor_point(filter_):
    """Resonance from the pads to the outputs and the rails, at the filter's present setting."""
    filter_.session.run("op")
    rails = (filter_.session.value("v(rail_tune)"), filter_.session.value("v(rail_aux)"))
    filter_.session.run(f"ac {FILTER_SWEEP}", "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))")
    data = filter_.session.table("response", "response")
    found = filter_bench.resonance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return found, rails


def _parts(filter_, parts):
    values = dict(filter_.__dict__)
    values["cubic_parts"] = frozenset(parts)
    return model.Filter(**values)


def main():
    parser = argparse.ArgumentParser(description="model against the transistors")
    parser.add_argument("--grid", action="store_true", help="also write the rail grid of the long records")
    with_grid = parser.parse_args().grid
    _, _, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # transistors: trim, then code 8 at three tuning points
    filter_ = Filter(folder, "model_filter")
    points = []
    try:
        trimmed = trim(filter_, vdd)
        found, rails = transistor_point(filter_)
        points.append(("trim", trimmed["vtune_v"], trimmed["code"], found, rails))
        filter_.set(temp=None, code=CODE)
        for vtune in VTUNE_POINTS:
            filter_.set_vtune(vtune)
            found, rails = transistor_point(filter_)
            points.append((f"vtune_{vtune:.1f}".replace(".", "v"), vtune, CODE, found, rails))
    finally:
        filter_.close()

    # blocks at the same rails, then the model
    blocks = Blocks(folder)
    records = {"corner": os.environ.get("SIGNOFF_CORNER"), "temp": float(os.environ["SIGNOFF_TEMP"]),
               "points": []}
    figures = {}
    errors = {"f0": [], "q": [], "gain": []}
    try:
        for name, vtune, code, found, (rail_tune, rail_aux) in points:
            filter_model = measure_point(blocks, rail_tune, rail_aux, nonlinear=(name == "trim"))
            predicted = model.resonance(filter_model)
            f0_error = 100 * (predicted["f0"] / found["f0"] - 1)
            q_error = 100 * (predicted["q"] / found["q"] - 1)
            gain_error = predicted["gain_db"] - found["gain_db"]
            log(f"{name}: vtune {vtune:.4f} V, code {code}, rails {rail_tune:.4f} / {rail_aux:.4f} V, "
                f"f0 {predicted['f0'] / 1e6:.2f} / {found['f0'] / 1e6:.2f} MHz, "
                f"Q {predicted['q']:.3f} / {found['q']:.3f}, "
                f"gain {predicted['gain_db']:.2f} / {found['gain_db']:.2f} dB (model / transistors)")
            errors["f0"].append(f0_error)
            errors["q"].append(q_error)
            errors["gain"].append(gain_error)
            figures.update({
                f"{name}_f0_model_mhz": predicted["f0"] / 1e6,
                f"{name}_f0_mhz": found["f0"] / 1e6,
                f"{name}_q_model": predicted["q"],
                f"{name}_q": found["q"],
                f"{name}_gain_model_db": predicted["gain_db"],
                f"{name}_gain_db": found["gain_db"],
            })
            closed = model.closed_form_of(filter_model)
            log(f"{name}: closed forms give f0 {closed['f0'] / 1e6:.2f} MHz, Q {closed['q']:.2f}, "
                f"gain {20 * math.log10(closed['gain']):.2f} dB")
            entry = {"name": name, "vtune": vtune, "code": code, "transistors": found,
                     "model": predicted, "closed_form": closed, "filter": model.to_dict(filter_model)}
            if name == "trim":
                for label, parts in (("", model.CORE_PARTS), ("_static", {"core"}), ("_charge", {"charge"}),
                                     ("_unit", model.UNIT_PARTS | {"charge"})):
                    figures[f"im3{label}_model_dbc"] = model.intermodulation(
                        _parts(filter_model, parts), F1, F2, TONE_PAD)
                figures["noise_model_nv"] = 1e9 * model.input_noise(filter_model, found["f0"])
                figures["unit_alpha3_ratio"] = filter_model.unit.alpha3 / filter_model.unit.gm
                entry.update(im3_dbc=figures["im3_model_dbc"], noise_nv=figures["noise_model_nv"])
            records["points"].append(entry)
        law = model.RailLaw(LADDER_RAILS, blocks.rail_law(float(os.environ["SIGNOFF_VCCD"])))
        records["rail_law"] = {"rail_tune": list(LADDER_RAILS), "delta": law.delta.tolist()}

        # rail law against the operating points
        figures["delta_law_error_pct"] = filter_bench.worst(
            100 * (law(code, rail_tune) - (rail_aux / rail_tune - 1)) for _, _, code, _, (rail_tune, rail_aux) in points)

        # grid over the rails for the long records
        if with_grid:
            log(f"grid of {len(GRID_RAILS)} rails by {len(GRID_DELTAS)} deltas")
            records["grid"] = {"rail_tune": list(GRID_RAILS), "delta": list(GRID_DELTAS),
                               "filters": [grid_row(blocks, rail) for rail in GRID_RAILS]}
    finally:
        blocks.close()

    (folder / "model_records.json").write_text(json.dumps(records, indent=1, default=float))
    report({
        "f0_error_pct": abs(filter_bench.worst(errors["f0"])),
        "q_error_pct": filter_bench.worst(errors["q"]),
        "gain_error_db": filter_bench.worst(errors["gain"]),
        **figures,
    })


if __name__ == "__main__":
    run_bench("model", main)
