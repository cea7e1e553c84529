"""gmc_bpf model"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

# nodes of the differential half circuit
GATE, NODE1, NODE2 = 0, 1, 2
NODES = 3

# cubic terms that intermodulation can count: the units by element, or the loaded core by node
UNIT_PARTS = frozenset({"ota_a", "ota_b", "gm1", "gm1_scaled", "gm2"})
CORE_PARTS = frozenset({"core", "charge"})
CUBIC_PARTS = UNIT_PARTS | CORE_PARTS

# powers of node 1 and node 2 voltage in the cubic parts of the node charges and currents
CHARGE_TERMS = ((3, 0), (2, 1), (1, 2), (0, 3))

# unit counts of spice/gmc_resonator.spice
OTA_A_UNITS = 8
OTA_B_UNITS = 8
GM1_UNITS = 4
GM2_UNITS = 1

# trim target of the trim bench (benches/filter_bench.py)
TARGET_Q = 8.0


class ModelError(ValueError):
    pass


def _finite(owner, **values):
    for name, value in values.items():
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise ModelError(f"{owner}: {name} is not finite")


@dataclass(frozen=True)
class Transconductor:
    """One transconductor as a two-port, per side, in the convention of a source that holds each port.

    y21 = gm - j w cgd is the current that the held output takes per volt at the input, so an
    inverter has gm > 0 and the drain-gate capacitance gives the excess phase. g_out is go less
    the gn of INV4 and INV5, which rail_aux sets.
    """

    gm: float
    cgd: float
    g_in: float
    c_in: float
    g_reverse: float
    c_reverse: float
    g_out: float
    c_out: float
    alpha3: float = 0.0
    g3_out: float = 0.0
    noise: float = 0.0

    def __post_init__(self):
        _finite("Transconductor", **self.__dict__)
        if self.gm <= 0:
            raise ModelError(f"Transconductor: gm of {self.gm:g} S is not positive")
        if self.c_in < 0 or self.c_out < 0 or self.noise < 0:
            raise ModelError("Transconductor: a capacitance or the noise is negative")

    def admittance(self, omega):
        """y11, y12, y21, y22 at omega."""
        s = 1j * omega
        return (self.g_in + s * self.c_in, self.g_reverse + s * self.c_reverse,
                self.gm - s * self.cgd, self.g_out + s * self.c_out)


@dataclass(frozen=True)
class Filter:
    """Parameters of one filter at one corner, rail pair and temperature.

    passive_g and passive_c hold what the core, the coupler and the wiring add to the units at
    the gate, node 1 and node 2 (3 x 3, siemens and farads). pad_g and pad_c give the current
    that the pads drive into each node per volt. charge_cubic and current_cubic hold the
    third-order parts of the charge and the current of node 1 and node 2 (rows) in the side
    voltages of both nodes, one column for each of CHARGE_TERMS. cubic_parts names the terms
    that intermodulation counts, by default those of the loaded core. The units' own alpha3 and
    output cubic are the other choice, and counting both would count the same devices twice.
    """

    unit: Transconductor
    scaled: Transconductor
    passive_g: np.ndarray
    passive_c: np.ndarray
    pad_g: np.ndarray
    pad_c: np.ndarray
    load_g: float
    load_c: float
    charge_cubic: np.ndarray = field(default_factory=lambda: np.zeros((2, len(CHARGE_TERMS))))
    current_cubic: np.ndarray = field(default_factory=lambda: np.zeros((2, len(CHARGE_TERMS))))
    rail_tune: float = math.nan
    rail_aux: float = math.nan
    labels: dict = field(default_factory=dict)
    cubic_parts: frozenset = CORE_PARTS

    def __post_init__(self):
        for name in ("passive_g", "passive_c"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (NODES, NODES):
                raise ModelError(f"Filter: {name} must be {NODES} x {NODES}")
            object.__setattr__(self, name, value)
        for name in ("charge_cubic", "current_cubic"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (2, len(CHARGE_TERMS)):
                raise ModelError(f"Filter: {name} must be 2 x {len(CHARGE_TERMS)}")
            object.__setattr__(self, name, value)
        for name in ("pad_g", "pad_c"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (NODES,):
                raise ModelError(f"Filter: {name} must hold {NODES} values")
            object.__setattr__(self, name, value)
        _finite("Filter", passive_g=self.passive_g, passive_c=self.passive_c, pad_g=self.pad_g,
                pad_c=self.pad_c, load_g=self.load_g, load_c=self.load_c, charge_cubic=self.charge_cubic,
                current_cubic=self.current_cubic)
        if not isinstance(self.unit, Transconductor) or not isinstance(self.scaled, Transconductor):
            raise ModelError("Filter: unit and scaled must be Transconductor")
        if self.load_c < 0:
            raise ModelError("Filter: the section load has a negative capacitance")
        object.__setattr__(self, "cubic_parts", frozenset(self.cubic_parts))
        if not self.cubic_parts <= CUBIC_PARTS:
            raise ModelError("Filter: unknown cubic parts " + ", ".join(sorted(self.cubic_parts - CUBIC_PARTS)))


def to_dict(filter_):
    """Plain values of a filter, for JSON."""
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, Transconductor):
            return dict(value.__dict__)
        if isinstance(value, frozenset):
            return sorted(value)
        if isinstance(value, dict):
            return {key: float(item) for key, item in value.items()}
        return float(value)
    return {key: plain(value) for key, value in filter_.__dict__.items()}


def from_dict(values):
    """A filter from the values of to_dict; a missing or extra parameter fails."""
    values = dict(values)
    try:
        values["unit"] = Transconductor(**values["unit"])
        values["scaled"] = Transconductor(**values["scaled"])
        return Filter(**values)
    except (KeyError, TypeError) as error:
        raise ModelError(f"from_dict: {error}") from error


def placements(filter_):
    """(name, transconductor, count, input node, input sign, output node) of every element.

    OTA_b takes node 2 with its inputs crossed, which closes the gyrator.
    """
    return [
        ("ota_a", filter_.unit, OTA_A_UNITS, NODE1, 1, NODE2),
        ("ota_b", filter_.unit, OTA_B_UNITS, NODE2, -1, NODE1),
        ("gm1", filter_.unit, GM1_UNITS, GATE, 1, NODE1),
        ("gm1_scaled", filter_.scaled, 1, GATE, 1, NODE1),
        ("gm2", filter_.unit, GM2_UNITS, NODE1, 1, NODE1),
    ]


def unit_matrix(filter_, omega):
    """Nodal admittance of the transconductors alone."""
    y = np.zeros((NODES, NODES), dtype=complex)
    for _, element, count, node_in, sign, node_out in placements(filter_):
        y11, y12, y21, y22 = element.admittance(omega)
        y[node_in, node_in] += count * y11
        y[node_in, node_out] += count * sign * y12
        y[node_out, node_in] += count * sign * y21
        y[node_out, node_out] += count * y22
    return y


def nodal_matrix(filter_, omega):
    y = unit_matrix(filter_, omega) + filter_.passive_g + 1j * omega * filter_.passive_c
    y[NODE1, NODE1] += filter_.load_g + 1j * omega * filter_.load_c
    return y


def pad_current(filter_, omega):
    return filter_.pad_g + 1j * omega * filter_.pad_c


def node_voltages(filter_, freq, v_pad=1.0):
    """Node voltages per side for v_pad per side at the pads, one column per frequency."""
    omega = 2 * math.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    conductance = nodal_matrix(filter_, 0.0).real
    capacitance = (nodal_matrix(filter_, 1.0) - nodal_matrix(filter_, 0.0)).imag
    matrices = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
    drive = (filter_.pad_g[None, :] + 1j * omega[:, None] * filter_.pad_c[None, :]) * v_pad
    return np.linalg.solve(matrices, drive[:, :, None])[:, :, 0].T


def response(filter_, freq):
    """Gain from the pads to the outputs (node 1), differential over differential."""
    return node_voltages(filter_, freq)[NODE1]


# resonance

def resonance(filter_, low=10e6, high=1e9):
    """f0 at the peak of |H|, Q from the -3 dB points and the gain at f0 in dB."""
    grid = np.geomspace(low, high, 1201)
    magnitude = np.abs(response(filter_, grid))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == grid.size - 1:
        raise ModelError("resonance: the peak lies outside 10 MHz to 1 GHz")

    # refine the peak on log f
    def minus(log_f):
        return -abs(response(filter_, [10 ** log_f])[0])

    found = optimize.minimize_scalar(minus, bounds=(math.log10(grid[peak - 1]), math.log10(grid[peak + 1])),
                                     method="bounded", options={"xatol": 1e-9})
    f0 = 10 ** found.x
    top = -found.fun

    # half-power points either side
    def below(f):
        return abs(response(filter_, [f])[0]) - top / math.sqrt(2)

    lows = np.nonzero(magnitude[:peak] < top / math.sqrt(2))[0]
    highs = np.nonzero(magnitude[peak:] < top / math.sqrt(2))[0]
    if lows.size == 0 or highs.size == 0:
        raise ModelError("resonance: a -3 dB point lies outside 10 MHz to 1 GHz")
    f_low = optimize.brentq(below, grid[lows[-1]], f0, xtol=1e-3)
    f_high = optimize.brentq(below, f0, grid[peak + highs[0]], xtol=1e-3)
    return {"f0": f0, "q": f0 / (f_high - f_low), "gain_db": 20 * math.log10(top),
            "f_low": f_low, "f_high": f_high}


def poles(filter_):
    """Natural frequencies of the nodal equations G + s C, which hold exactly for the fitted parameters."""
    conductance = nodal_matrix(filter_, 0.0).real
    capacitance = (nodal_matrix(filter_, 1.0) - nodal_matrix(filter_, 0.0)).imag
    values = np.linalg.eigvals(np.linalg.solve(capacitance, -conductance))
    return values[np.argsort(-np.abs(values.imag))]


def natural(filter_):
    """f0 and Q of the resonant pole pair."""
    pole = poles(filter_)[0]
    if pole.imag == 0:
        raise ModelError("natural: no complex pole pair")
    return {"f0": abs(pole) / (2 * math.pi), "q": abs(pole) / (-2 * pole.real) if pole.real else math.inf}


def closed_form(g, c, g1, g2, g_input, k_in):
    """omega0 = g / C, 1/Q = (G1 + G2) / g and A = k_in g1 / (G1 + G2) of the ideal gyrator."""
    if g <= 0 or c <= 0:
        raise ModelError("closed_form: g and C must be positive")
    if g1 + g2 <= 0:
        raise ModelError("closed_form: the net node conductance is not positive, so the core oscillates")
    return {"f0": g / c / (2 * math.pi), "q": g / (g1 + g2), "gain": k_in * g_input / (g1 + g2)}


def closed_form_of(filter_):
    """The closed forms with g, C, G1, G2, g1 and k_in read from the nodal equations.

    C is the geometric mean of the node totals, and the excess phase is left out, so Q
    comes out high wherever the drain-gate capacitance matters.
    """
    conductance = nodal_matrix(filter_, 0.0).real
    capacitance = (nodal_matrix(filter_, 1.0) - nodal_matrix(filter_, 0.0)).imag
    g = math.sqrt(abs(conductance[NODE2, NODE1] * conductance[NODE1, NODE2]))
    c = math.sqrt(capacitance[NODE1, NODE1] * capacitance[NODE2, NODE2])
    k_in = abs(filter_.pad_c[GATE] / capacitance[GATE, GATE])
    return closed_form(g, c, conductance[NODE1, NODE1], conductance[NODE2, NODE2],
                       conductance[NODE1, GATE], k_in)


# noise

def output_noise(filter_, freq):
    """Differential output noise density (V^2/Hz) at node 1 from every transconductor."""
    omega = 2 * math.pi * freq
    impedance = np.linalg.inv(nodal_matrix(filter_, omega))
    total = 0.0
    for _, element, count, _, _, node_out in placements(filter_):
        total += count * element.noise * abs(impedance[NODE1, node_out]) ** 2
    return total


def input_noise(filter_, freq):
    """Input-referred noise density at the pads, V/rtHz."""
    gain = abs(response(filter_, [freq])[0])
    return math.sqrt(output_noise(filter_, freq)) / gain


# intermodulation

def swing_capacitance(filter_, v1, v2):
    """Node and transfer capacitances (2 x 2, by node and controlling node) at side voltages v1 and v2."""
    linear = (nodal_matrix(filter_, 1.0) - nodal_matrix(filter_, 0.0)).imag[1:, 1:]
    out = linear.copy()
    for column, (power1, power2) in enumerate(CHARGE_TERMS):
        for row in range(2):
            coefficient = filter_.charge_cubic[row, column]
            if power1:
                out[row, 0] += coefficient * power1 * v1 ** (power1 - 1) * v2 ** power2
            if power2:
                out[row, 1] += coefficient * power2 * v1 ** power1 * v2 ** (power2 - 1)
    return out


def _third_order_current(filter_, first, second, omega3):
    """Current drawn at each node at 2 w1 - w2 by the cubic terms, for node phasors first and second."""
    def product(x1, x2):
        return 0.75 * x1 ** 2 * np.conj(x2)

    current = np.zeros(NODES, dtype=complex)
    for name, element, count, node_in, sign, node_out in placements(filter_):
        if name not in filter_.cubic_parts:
            continue
        current[node_out] += count * element.alpha3 * product(sign * first[node_in], sign * second[node_in])
        current[node_out] += count * element.g3_out * product(first[node_out], second[node_out])

    # core terms v1^a v2^b, each factor taking tone 1, tone 1 and tone 2 conjugated in turn
    for column, (power1, power2) in enumerate(CHARGE_TERMS):
        factors = [NODE1] * power1 + [NODE2] * power2
        mixed = sum(np.prod([np.conj(second[node]) if index == slot else first[node]
                             for index, node in enumerate(factors)]) for slot in range(3)) / 4
        for row, node_out in enumerate((NODE1, NODE2)):
            if "charge" in filter_.cubic_parts:
                current[node_out] += 1j * omega3 * filter_.charge_cubic[row, column] * mixed
            if "core" in filter_.cubic_parts:
                current[node_out] += filter_.current_cubic[row, column] * mixed
    return current


def intermodulation(filter_, f1, f2, tone_pad):
    """Worse third-order product against the weaker tone at node 1 in dBc, by a third-order Volterra solution.

    tone_pad is the peak of each tone per side at the pads (half the differential peak).
    """
    if tone_pad <= 0 or f1 <= 0 or f2 <= 0 or f1 == f2:
        raise ModelError("intermodulation: tones must be positive, distinct and of positive level")
    first, second = node_voltages(filter_, [f1, f2], tone_pad).T
    products = []
    for (a, b, fa, fb) in ((first, second, f1, f2), (second, first, f2, f1)):
        f3 = 2 * fa - fb
        omega3 = 2 * math.pi * f3
        current = _third_order_current(filter_, a, b, omega3)
        products.append(abs(np.linalg.solve(nodal_matrix(filter_, omega3), -current)[NODE1]))
    carrier = min(abs(first[NODE1]), abs(second[NODE1]))
    return 20 * math.log10(max(products) / carrier)


def im3_closed_form(alpha1, alpha3, q, v_tone):
    """(3/4) |alpha3 / alpha1| Q V^2 in dBc, one cubic transconductor in a resonator."""
    return 20 * math.log10(0.75 * abs(alpha3 / alpha1) * q * v_tone ** 2)


# families over the rails

@dataclass(frozen=True)
class Family:
    """Filters measured over a grid of rail_tune and delta, interpolated between them.

    filters[i][j] holds the filter at rail_tune[i] and delta[j], where rail_aux = rail_tune (1 + delta).
    """

    rail_tune: np.ndarray
    delta: np.ndarray
    filters: list

    def __post_init__(self):
        rails = np.asarray(self.rail_tune, dtype=float)
        deltas = np.asarray(self.delta, dtype=float)
        if rails.size < 2 or deltas.size < 2 or np.any(np.diff(rails) <= 0) or np.any(np.diff(deltas) <= 0):
            raise ModelError("Family: needs two or more rising rails and deltas")
        if len(self.filters) != rails.size or any(len(row) != deltas.size for row in self.filters):
            raise ModelError("Family: filters do not match the grid")
        object.__setattr__(self, "rail_tune", rails)
        object.__setattr__(self, "delta", deltas)

    def at(self, rail_tune, delta):
        """Filter at one rail pair, bilinear in rail_tune and delta, extrapolated linearly in delta."""
        if not self.rail_tune[0] <= rail_tune <= self.rail_tune[-1]:
            raise ModelError(f"Family: rail_tune {rail_tune:.4f} V lies outside the measured grid")
        i = min(int(np.searchsorted(self.rail_tune, rail_tune, side="right")) - 1, self.rail_tune.size - 2)
        j = min(max(int(np.searchsorted(self.delta, delta, side="right")) - 1, 0), self.delta.size - 2)
        u = (rail_tune - self.rail_tune[i]) / (self.rail_tune[i + 1] - self.rail_tune[i])
        w = (delta - self.delta[j]) / (self.delta[j + 1] - self.delta[j])
        weights = {(i, j): (1 - u) * (1 - w), (i + 1, j): u * (1 - w),
                   (i, j + 1): (1 - u) * w, (i + 1, j + 1): u * w}
        filter_ = blend([(self.filters[a][b], weight) for (a, b), weight in weights.items()])
        return _replace(filter_, rail_tune=rail_tune, rail_aux=rail_tune * (1 + delta))


def _replace(filter_, **changes):
    values = dict(filter_.__dict__)
    values.update(changes)
    return Filter(**values)


def blend(weighted):
    """Weighted sum of filters, parameter by parameter."""
    def mix(getter):
        return sum(weight * getter(item) for item, weight in weighted)

    def transconductor(name):
        first = getattr(weighted[0][0], name)
        return Transconductor(**{key: mix(lambda item: getattr(getattr(item, name), key))
                                 for key in first.__dict__})

    first = weighted[0][0]
    return Filter(
        unit=transconductor("unit"), scaled=transconductor("scaled"),
        passive_g=mix(lambda item: item.passive_g), passive_c=mix(lambda item: item.passive_c),
        pad_g=mix(lambda item: item.pad_g), pad_c=mix(lambda item: item.pad_c),
        load_g=mix(lambda item: item.load_g), load_c=mix(lambda item: item.load_c),
        charge_cubic=mix(lambda item: item.charge_cubic), current_cubic=mix(lambda item: item.current_cubic),
        rail_tune=mix(lambda item: item.rail_tune), rail_aux=mix(lambda item: item.rail_aux),
        labels=dict(first.labels), cubic_parts=first.cubic_parts)


@dataclass(frozen=True)
class RailLaw:
    """rail_aux / rail_tune - 1 for each trim code, linear in rail_tune between measured points."""

    rail_tune: np.ndarray
    delta: np.ndarray

    def __post_init__(self):
        rails = np.asarray(self.rail_tune, dtype=float)
        deltas = np.asarray(self.delta, dtype=float)
        if rails.ndim != 1 or rails.size < 2 or np.any(np.diff(rails) <= 0):
            raise ModelError("RailLaw: needs two or more rising rails")
        if deltas.shape != (16, rails.size):
            raise ModelError("RailLaw: delta must hold 16 codes by the rails")
        _finite("RailLaw", delta=deltas)
        if np.any(np.diff(deltas, axis=0) <= 0):
            raise ModelError("RailLaw: delta must rise with the code")
        object.__setattr__(self, "rail_tune", rails)
        object.__setattr__(self, "delta", deltas)

    def __call__(self, code, rail_tune):
        if code not in range(16):
            raise ModelError(f"RailLaw: code {code} is not 0 to 15")
        return float(np.interp(rail_tune, self.rail_tune, self.delta[code]))


# tuning and trim in the model

def tune(family, law, code, target_f0=200e6):
    """rail_tune for f0 at the target with the given code, and the filter there."""
    def error(rail):
        return resonance(family.at(rail, law(code, rail)))["f0"] - target_f0

    low, high = family.rail_tune[0], family.rail_tune[-1]
    if error(low) > 0 or error(high) < 0:
        raise ModelError(f"tune: {target_f0 / 1e6:g} MHz is outside the measured rails with code {code}")
    rail = optimize.brentq(error, low, high, xtol=1e-5)
    return rail, family.at(rail, law(code, rail))


def trim(family, law, target_q=TARGET_Q, target_f0=200e6):
    """Code whose Q is nearest target_q with f0 tuned to target_f0, by bisection over the codes.

    Q rises with the code, and a code past the onset of oscillation (a pole pair in the right
    half plane) counts as above the target and never as near. Returns (code, rail_tune, Q).
    """
    seen = {}

    def q_of(code):
        if code not in seen:
            rail, filter_ = tune(family, law, code, target_f0)
            q = natural(filter_)["q"]
            if math.isnan(q):
                raise ModelError(f"trim: code {code} gives no Q")
            seen[code] = (rail, q)
        return seen[code]

    # first code whose Q reaches the target
    low, high = 0, 16
    while low < high:
        middle = (low + high) // 2
        if 0 < q_of(middle)[1] < target_q:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code < 16 and q_of(code)[1] > 0]
    if not candidates:
        raise ModelError("trim: every candidate code is past the onset of oscillation")
    code = min(candidates, key=lambda code: abs(q_of(code)[1] - target_q))
    return code, seen[code][0], seen[code][1]
