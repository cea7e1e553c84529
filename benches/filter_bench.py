"""Shared bench code: ngspice sessions, searches, measurements and the trim procedure."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


# measurements

def _checked(name, *arrays):
    arrays = [np.asarray(array) for array in arrays]
    size = arrays[0].size
    for array in arrays:
        if array.ndim != 1 or array.size != size:
            raise ValueError(f"{name}: inputs must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: input holds a value that is not finite")
    if size < 3:
        raise ValueError(f"{name}: needs at least three points")
    return arrays


def _crossing(x, y, level, index, step):
    """Linear interpolation of the first crossing of level walking from index by step."""
    while 0 <= index + step < len(y):
        nxt = index + step
        if (y[index] - level) * (y[nxt] - level) <= 0 and y[index] != y[nxt]:
            return x[index] + (level - y[index]) * (x[nxt] - x[index]) / (y[nxt] - y[index])
        index = nxt
    return None


def resonance(freq, response, need_q=True):
    """Peak frequency, gain and signed Q of a bandpass response.

    Q is negative when the phase rises through the peak, which is what a
    resonator with net negative damping shows in a small-signal sweep. With
    need_q false, a sweep that holds the peak but not both -3 dB points gives
    Q as None.
    """
    freq, response = _checked("resonance", freq, response)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("resonance: frequencies must rise")
    magnitude = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise ValueError("resonance: the peak lies at the edge of the sweep")

    # refine the peak with a parabola through three points
    x = freq[peak - 1:peak + 2]
    y = magnitude[peak - 1:peak + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    offset = -b / (2 * a) if a < 0 else 0.0
    offset = float(np.clip(offset, x[0] - x[1], x[2] - x[1]))
    f0 = x[1] + offset
    gain_db = a * offset ** 2 + b * offset + c

    low = _crossing(freq, magnitude, gain_db - 3.0103, peak, -1)
    high = _crossing(freq, magnitude, gain_db - 3.0103, peak, 1)
    if low is None or high is None:
        if need_q:
            raise ValueError("resonance: the -3 dB points lie outside the sweep")
        return {"f0": f0, "gain_db": gain_db, "q": None, "f_low": low, "f_high": high}
    q = f0 / (high - low)

    # sign of the damping from the phase slope through the peak
    phase = np.unwrap(np.angle(response))
    if phase[peak + 1] > phase[peak - 1]:
        q = -q
    return {"f0": f0, "gain_db": gain_db, "q": q, "f_low": low, "f_high": high}


def loop_gain(v_amp, v_drive, i_return, i_injected=1.0):
    """Loop gain by Tian's two injections at one break point.

    Run 1 injects a voltage between the amplifier side (v_amp) and the
    driven side (v_drive). Run 2 injects a current i_injected into the
    driven side, and i_return is the current that then flows through the
    zero-valued probe from the amplifier side into the driven side.
    """
    v_amp, v_drive, i_return = _checked("loop_gain", v_amp, v_drive, i_return)
    if np.any(v_drive == 0) or np.any(i_return + i_injected == 0):
        raise ValueError("loop_gain: a run left the break point without signal")
    voltage_gain = -v_amp / v_drive
    current_gain = -i_return / (i_return + i_injected)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(freq, gain):
    """Worst phase margin in degrees over every crossing of |T| = 1, and the first crossover."""
    freq, gain = _checked("phase_margin", freq, gain)
    magnitude = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise ValueError("phase_margin: the loop gain is below 1 at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError("phase_margin: the loop gain never falls below 1")
    margins, first = [], None
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + angle)
        first = 10 ** log_f if first is None else first
    return min(margins), first


def tone_amplitudes(time, signal, freqs, start, length):
    """Amplitude of each tone over a window that holds a whole number of periods of all."""
    time, signal = _checked("tone_amplitudes", time, signal)
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise ValueError("tone_amplitudes: the window runs outside the record")
    for freq in freqs:
        periods = freq * length
        if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise ValueError(f"tone_amplitudes: {freq:g} Hz is not coherent with the window")

    # resample uniformly well above the highest tone
    points = int(2 ** np.ceil(np.log2(16 * max(freqs) * length)))
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    return [2 * abs(np.dot(samples, np.exp(-2j * np.pi * freq * (grid - start)))) / points
            for freq in freqs]


def intermodulation(time, signal, f1, f2, start, length):
    """Third-order intermodulation in dBc, the worse of the two products against the weaker tone."""
    low, high = 2 * f1 - f2, 2 * f2 - f1
    tone1, tone2, product_low, product_high = tone_amplitudes(
        time, signal, [f1, f2, low, high], start, length)
    carrier = min(tone1, tone2)
    if carrier <= 0:
        raise ValueError("intermodulation: a tone is missing from the output")
    return 20 * np.log10(max(product_low, product_high) / carrier), tone1, tone2


def settling(time, signal, final, tolerance, reference):
    """Time after reference at which signal last leaves final +/- tolerance * |final|, and its peak."""
    time, signal = _checked("settling", time, signal)
    if final == 0:
        raise ValueError("settling: the final value is zero")
    if reference < time[0] or reference > time[-1]:
        raise ValueError("settling: the reference time lies outside the record")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if outside.size and outside[-1] == len(time) - 1:
        raise ValueError("settling: the signal has not settled by the end of the record")
    settled_at = time[outside[-1] + 1] if outside.size else time[0]
    return max(0.0, settled_at - reference), float(signal.max())


def _noise_total(owner, contributions):
    """Total output noise power, after checking every device's share."""
    if not contributions:
        raise ValueError(f"{owner}: no device contributions")
    values = np.array(list(contributions.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{owner}: a contribution is negative or not finite")
    total = values.sum()
    if total <= 0:
        raise ValueError(f"{owner}: the total output noise is zero")
    return total


def noise_share(contributions, prefixes):
    """Percentage of total output noise power from devices whose names start with any prefix."""
    total = _noise_total("noise_share", contributions)
    matched = [name for name in contributions if name.startswith(tuple(prefixes))]
    if not matched:
        raise ValueError("noise_share: no device matches " + ", ".join(prefixes))
    return 100.0 * sum(contributions[name] for name in matched) / total


def device_powers(printed):
    """Output noise power density of each device from ngspice's 'onoise.* = density' lines.

    ngspice prints a device's total and then its parts under the same name with
    a suffix, so a name counts only when no shorter printed name prefixes it.
    """
    densities = {}
    for name, value in re.findall(r"(?m)^onoise[._](\S+)\s*=\s*(\S+)\s*$", printed):
        if name != "spectrum":
            densities[name] = float(value)
    if not densities:
        raise ValueError("no device noise was printed")
    powers = {}
    for name, density in densities.items():
        stem = re.split(r"[._](?=[^._]*$)", name)[0]
        if stem != name and stem in densities:
            continue
        device = re.sub(r"^[a-z]+\.", "", name)
        powers[device] = powers.get(device, 0.0) + density ** 2
    return powers


def block_shares(powers, blocks):
    """Percentage of output noise power of each named block, by device name prefixes.

    blocks maps a name to its prefixes. Devices that no block claims are counted
    as "other", and a device claimed by two blocks is an error.
    """
    total = _noise_total("block_shares", powers)
    shares = {name: 0.0 for name in blocks}
    shares["other"] = 0.0
    for device, power in powers.items():
        owners = [name for name, prefixes in blocks.items() if device.startswith(tuple(prefixes))]
        if len(owners) > 1:
            raise ValueError(f"block_shares: {device} belongs to {' and '.join(owners)}")
        shares[owners[0] if owners else "other"] += 100.0 * power / total
    return shares


def level_crossing(x, y, level):
    """x at which y first reaches level, by linear interpolation between points."""
    x, y = _checked("level_crossing", x, y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("level_crossing: x must rise")
    found = _crossing(x, y, level, 0, 1)
    if found is None:
        raise ValueError(f"level_crossing: {level:g} lies outside {y.min():g} to {y.max():g}")
    return float(found)


def code_window(codes, q, low, high):
    """First and last code whose Q lies within low to high, and the codes that oscillate.

    A negative Q is a core with net negative damping, which oscillates. Codes
    must rise, and Q must rise with the code over the codes that do not oscillate.
    """
    codes, q = _checked("code_window", codes, q)
    if np.any(np.diff(codes) <= 0):
        raise ValueError("code_window: codes must rise")
    if np.any(q == 0):
        raise ValueError("code_window: a Q of zero")
    stable = q > 0
    if np.any(np.diff(q[stable]) <= 0):
        raise ValueError("code_window: Q does not rise with the code")
    inside = stable & (q >= low) & (q <= high)
    if not np.any(inside):
        raise ValueError(f"code_window: no code gives Q within {low:g} to {high:g}")
    chosen = codes[inside]
    return int(chosen[0]), int(chosen[-1]), [int(code) for code in codes[~stable]]


def log_slope(x, y_db):
    """Least-squares slope of y_db against 20 log10 x, in dB per dB."""
    x, y_db = _checked("log_slope", x, y_db)
    if np.any(x <= 0):
        raise ValueError("log_slope: x must be positive")
    x_db = 20 * np.log10(x)
    if np.ptp(x_db) == 0:
        raise ValueError("log_slope: every x is the same")
    return float(np.polyfit(x_db, y_db, 1)[0])


# point tables

def write_points(path, columns, rows):
    """Write rows of numbers under a '# name name ...' header line."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(columns) or rows.shape[0] == 0:
        raise ValueError(f"{path}: rows do not match the columns {' '.join(columns)}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a point is not finite")
    lines = ["# " + " ".join(columns)]
    lines += [" ".join(f"{value:.8g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(path, columns):
    """Columns of a point table by name, checked against its header line."""
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: no header line")
    header = lines[0].lstrip("#").split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column " + ", ".join(missing))
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.size == 0 or data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a point is not finite")
    return {name: data[:, header.index(name)] for name in columns}
def admittance_fit(freq, admittance):
    """G and C of G + j w C fitted to a measured admittance, and the worst misfit against its largest value."""
    freq, admittance = _checked("admittance_fit", freq, admittance)
    if np.any(freq <= 0):
        raise ValueError("admittance_fit: frequencies must be positive")
    if not np.any(admittance):
        raise ValueError("admittance_fit: the admittance is zero at every frequency")
    omega = 2 * np.pi * freq
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.dot(admittance.imag, omega) / np.dot(omega, omega))
    misfit = np.max(np.abs(admittance - conductance - 1j * omega * capacitance)) / np.max(np.abs(admittance))
    return conductance, capacitance, float(misfit)


def power_fit(x, y, powers):
    """Least-squares coefficients of y = sum of c_p x^p over the given powers, as a dict by power."""
    x, y = _checked("power_fit", x, y)
    powers = sorted(set(powers))
    if len(x) < len(powers) + 1:
        raise ValueError("power_fit: needs more points than terms")
    if np.ptp(x) == 0:
        raise ValueError("power_fit: x does not vary")
    scale = np.max(np.abs(x))
    basis = np.column_stack([(x / scale) ** power for power in powers])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return {power: float(value / scale ** power) for power, value in zip(powers, coefficients)}


def cubic_fit(v1, v2, slopes, terms):
    """Coefficients of the terms v1^a v2^b of two node quantities, fitted to their slope matrices.

    slopes[k] is the 2 x 2 matrix dq_i / dv_j (a capacitance or a conductance matrix) measured
    at (v1[k], v2[k]); each slope also gets its own constant. Returns a 2 x len(terms) array.
    """
    v1, v2 = _checked("cubic_fit", v1, v2)
    slopes = np.asarray(slopes, dtype=float)
    if slopes.shape != (len(v1), 2, 2) or not np.all(np.isfinite(slopes)):
        raise ValueError("cubic_fit: needs one finite 2 x 2 slope matrix for each point")
    if len(v1) < len(terms) + 2:
        raise ValueError("cubic_fit: needs more points than terms")

    # d/dv1 and d/dv2 of each term, then two constants
    rows = []
    for x, y in zip(v1, v2):
        rows.append([a * x ** (a - 1) * y ** b if a else 0.0 for a, b in terms] + [1.0, 0.0])
        rows.append([b * x ** a * y ** (b - 1) if b else 0.0 for a, b in terms] + [0.0, 1.0])
    basis = np.array(rows)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("cubic_fit: the points do not span the terms")
    out = np.empty((2, len(terms)))
    for node in range(2):
        target = slopes[:, node, :].reshape(-1)
        coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
        out[node] = coefficients[:len(terms)]
    return out


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst: needs one or more finite values")
    return float(values[np.argmax(np.abs(values))])


# ngspice sessions

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^(?:.*\berror\b|.*doanalyses|.*timestep too small|.*no such vector"
                     r"|.*simulation\(s\) aborted|.*singular matrix)")
MARKER = "@@ready"


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that the sign-off tool gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return [Path(os.environ[name]) for name in names]


def write_deck(folder, name, title, body, fixture=True):
    """Write a deck that loads the corner, the cells and the SPICE levels, then body."""
    header, netlist, _ = environment()
    text = "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/regulator.spice" if fixture else "",
        f".include {ROOT}/benches/fixture.spice" if fixture else "",
        body.strip(),
        ".end",
        "",
    ])
    path = Path(folder) / name
    path.write_text(text.replace("$ROOT", str(ROOT)))
    return path


class Session:
    def __init__(self, deck, log):
        self.folder = Path(deck).parent
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run("echo start")

    def run(self, *commands):
        """Send commands and return what ngspice printed, failing on any error."""
        self.count += 1
        marker = f"{MARKER}{self.count}"
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError("ngspice ended during: " + "; ".join(commands))
        self.log.flush()
        text = "".join(lines)
        text_without_echo = "\n".join(line for line in text.split("\n") if "->" not in line)
        if FAILURE.search(text_without_echo):
            raise SimulationError("ngspice failed during: " + "; ".join(commands) + "\n" + text[-2000:])
        return text

    def value(self, expression):
        """A scalar from print."""
        text = self.run(f"print {expression}")
        lines = [line for line in text.split("\n") if "=" in line and "->" not in line]
        match = re.search(r"=\s*([-+0-9.eE]+)\s*$", lines[-1]) if lines else None
        if not match:
            raise SimulationError(f"no value printed for {expression}")
        return float(match[1])

    def table(self, name, *vectors):
        """Vectors of the current plot as columns, complex where ngspice holds them so."""
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.run(f"wrdata {path} " + " ".join(vectors))
        data = np.loadtxt(path, ndmin=2)
        return data

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


# searches

class SearchError(RuntimeError):
    pass


def solve_rising(function, low, high, target, tolerance, max_count):
    """Input at which a rising function reaches target, by the Illinois form of regula falsi.

    Returns (input, value, count). Fails when target is not bracketed by low and
    high or when max_count evaluations do not reach the tolerance.
    """
    f_low, f_high = function(low) - target, function(high) - target
    count = 2
    if f_low > 0 or f_high < 0:
        raise SearchError(f"target {target:g} not between {f_low + target:g} and {f_high + target:g}")
    if abs(f_low) <= tolerance:
        return low, f_low + target, count
    if abs(f_high) <= tolerance:
        return high, f_high + target, count

    # take Illinois steps, halving the stale side's value
    side = 0
    while count < max_count:
        point = low - f_low * (high - low) / (f_high - f_low)
        value = function(point) - target
        count += 1
        if abs(value) <= tolerance:
            return point, value + target, count
        if value < 0:
            low, f_low = point, value
            if side == -1:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = point, value
            if side == 1:
                f_low *= 0.5
            side = 1
    raise SearchError(f"no input within {tolerance:g} of {target:g} after {max_count} evaluations")


def solve_secant(function, start, slope, target, tolerance, max_count, bounds):
    """Input at which a rising function reaches target, by secant steps from a start and a slope.

    Returns (input, value, count, slope), the slope being that of the last two
    points, or the given one after a single point. Fails when a step leaves bounds,
    the slope is not positive, or max_count evaluations do not reach the tolerance.
    """
    point = start
    value = function(point) - target
    count = 1
    while abs(value) > tolerance:
        if count >= max_count:
            raise SearchError(f"no input within {tolerance:g} of {target:g} after {max_count} evaluations")
        if not slope > 0:
            raise SearchError(f"the slope {slope:g} does not rise")
        step = point - value / slope
        if not bounds[0] <= step <= bounds[1]:
            raise SearchError(f"a step to {step:g} leaves {bounds[0]:g} to {bounds[1]:g}")
        next_value = function(step) - target
        count += 1
        if step != point:
            slope = (next_value - value) / (step - point)
        point, value = step, next_value
    return point, value + target, count, slope


def nearest_code(inverse_q, codes, target_q):
    """Code whose Q is nearest target_q, for 1/Q falling with the code.

    inverse_q(code) gives 1/Q; a negative value means a code past the onset of
    oscillation, which never counts as near. Returns (code, q, evaluated).
    """
    codes = sorted(codes)
    if not codes:
        raise SearchError("no codes to search")
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = inverse_q(code)
        return seen[code]

    # bisect for the first code whose 1/Q is at or below the target's
    target = 1.0 / target_q
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if value(codes[middle]) > target:
            low = middle + 1
        else:
            high = middle

    # compare the two codes on either side of the target
    candidates = [codes[index] for index in (low - 1, low) if 0 <= index < len(codes)]
    best = None
    for code in candidates:
        inverse = value(code)
        if inverse <= 0:
            continue
        distance = abs(1.0 / inverse - target_q)
        if best is None or distance < best[0]:
            best = (distance, code)
    if best is None:
        raise SearchError("every candidate code is past the onset of oscillation")
    return best[1], 1.0 / seen[best[1]], dict(seen)


def crossing_value(inverse_q, values, target_q):
    """A value interpolated in 1/Q to where Q reaches target_q between two evaluated codes.

    inverse_q and values map codes to 1/Q and to the value at that code. The
    codes on either side of the target are used, or the two nearest the target
    at the end of the range when no evaluated pair brackets it.
    """
    codes = sorted(code for code in inverse_q if code in values)
    if len(codes) < 2:
        raise SearchError("fewer than two codes with a value to interpolate")
    target = 1.0 / target_q

    # take the bracketing pair, else the pair at the nearer end
    pair = None
    for low, high in zip(codes, codes[1:]):
        if (inverse_q[low] - target) * (inverse_q[high] - target) <= 0:
            pair = (low, high)
            break
    if pair is None:
        pair = tuple(codes[:2]) if inverse_q[codes[0]] < target else tuple(codes[-2:])
    low, high = pair
    span = inverse_q[high] - inverse_q[low]
    if span == 0:
        raise SearchError(f"codes {low} and {high} give the same Q")
    share = (target - inverse_q[low]) / span
    return values[low] + share * (values[high] - values[low])


# trim procedure

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TARGET_F0 = 200e6
TARGET_Q = 8.0
F0_TOLERANCE = 0.1e6
VTUNE_RANGE = (1.2, 1.8)
CODES = range(16)
SEARCH_COUNT = 24
# f0 over vtune near 200 MHz, the first secant step's slope (about 380 MHz/V at tt)
F0_SLOPE = 400e6
SECANT_COUNT = 6
RAIL_CHECK = 5e-3
FALLBACK = "Transient op started"

# When gmin and source stepping both fail, ngspice takes the operating point from a transient of
# 10 us, which leaves the soft start's reference filter short of its final value (rail_tune 51 mV
# low at ss_cold, code 7). A transient of 50 us settles it, and check_rails fails any that does not.
OPTRAN = "optran 1 1 1 100n 50u 0"
REPEAT_Q_TOLERANCE = 0.01
REPEAT_OFFSET_TOLERANCE = 1e-6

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

    def __init__(self, folder, name="filter", extra="", body=None):
        body = DECK_BODY + extra if body is None else body
        deck = write_deck(folder, f"{name}.sp", f"gmc_bpf {name} bench", body)
        self.session = Session(deck, folder / f"{name}.log")
        self.params = {}
        self.temp = None
        self.evaluations = 0
        self.slope = F0_SLOPE
        self.session.run(OPTRAN)

    def set(self, temp=None, **params):
        """Apply parameters, reload, and hold the trim temperature where asked."""
        self.params.update(params)
        self.temp = temp
        commands = [f"alterparam {key}={float(value)!r}" for key, value in self.params.items()]
        commands.append("reset")
        if temp is not None:
            commands.append(f"option temp={temp}")
        self.session.run(*commands)
        self.check_rails()

    def check_rails(self):
        """Solve the operating point and fail when rail_tune has not followed vtune."""
        if FALLBACK in self.session.run("op"):
            log("  operating point taken from a transient")
        error = self.session.value("v(rail_tune) - v(vtune)")
        if not abs(error) <= RAIL_CHECK:
            raise SimulationError(f"rail_tune is {error * 1e3:.2f} mV from vtune at the operating point, "
                                  "so the soft start has not settled")

    def response(self, coarse=False, sweep=None):
        """Resonance from a sweep around the target, or from a wide one while searching.

        A coarse response needs only the peak. sweep replaces the default ac sweep.
        """
        self.evaluations += 1
        if sweep is None:
            sweep = "dec 200 20e6 600e6" if coarse else "lin 321 120e6 280e6"
        self.session.run(f"ac {sweep}", "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))")
        data = self.session.table("response", "response")
        return resonance(data[:, 0], data[:, 1] + 1j * data[:, 2], need_q=not coarse)

    def offset(self):
        self.session.run("op")
        return self.session.value("v(outp) - v(outn)")

    def delta(self):
        """rail_aux / rail_tune - 1 from the operating point."""
        self.session.run("op")
        return self.session.value("v(rail_aux) / v(rail_tune) - 1")

    def tune(self, near=None):
        """vtune for f0 at the target: secant steps from a known point, else a bracketed search."""
        if near is not None:
            found = {}

            def fine_f0(vtune):
                self.set_vtune(vtune)
                found[vtune] = self.response()
                return found[vtune]["f0"]

            try:
                vtune, _, count, slope = solve_secant(fine_f0, near, self.slope, TARGET_F0, F0_TOLERANCE,
                                                      SECANT_COUNT, VTUNE_RANGE)
                self.slope = slope if count > 1 and slope > 0 else F0_SLOPE
                return vtune, found[vtune]
            except (SearchError, ValueError) as error:
                log(f"secant from {near:.4f} V gave up: {error}")
        return self.bracketed_tune(near)

    def bracketed_tune(self, near=None):
        """vtune for f0 at the target, first within 80 mV of a known point."""
        def f0(vtune):
            self.set_vtune(vtune)
            return self.response(coarse=True)["f0"]

        ranges = [VTUNE_RANGE]
        if near is not None:
            ranges.insert(0, (max(VTUNE_RANGE[0], near - 0.08), min(VTUNE_RANGE[1], near + 0.08)))
        for low, high in ranges:
            try:
                vtune, _, _ = solve_rising(f0, low, high, TARGET_F0, F0_TOLERANCE, SEARCH_COUNT)
                break
            except SearchError as error:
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
    first = filter_.tune()
    vtune = first[0]
    tuned = {}
    deltas = {}

    def inverse_q(code):
        # the first tune already stands at code 8, so the search starts from it
        if code == 8 and not tuned:
            tuned[code] = first
        else:
            filter_.set(temp=TRIM_TEMP, code=code)
            tuned[code] = filter_.tune(near=vtune)
        q = tuned[code][1]["q"]
        if not math.isfinite(q) or q == 0:
            raise SearchError(f"code {code} gives no finite Q ({q})")
        deltas[code] = 100 * filter_.delta()
        log(f"  code {code:2d}: vtune {tuned[code][0]:.4f} V, Q {q:.3f}, delta {deltas[code]:.3f} %")
        return 1.0 / q

    code, trim_q, seen = nearest_code(inverse_q, CODES, TARGET_Q)
    required_delta = crossing_value(seen, deltas, TARGET_Q)
    trim_vtune = tuned[code][0]
    filter_.set(temp=TRIM_TEMP, code=code, vtune_v=trim_vtune)
    trim_offset = filter_.offset()
    log(f"kept code {code}, vtune {trim_vtune:.4f} V, Q {trim_q:.3f}, "
        f"Q = {TARGET_Q:g} needs delta {required_delta:.3f} %")

    # retune vtune alone at the corner's own supply and temperature
    filter_.set(temp=None, vdd=corner_vdd)
    vtune, found = filter_.tune(near=trim_vtune)
    log(f"at the corner: vtune {vtune:.4f} V, Q {found['q']:.3f}, gain {found['gain_db']:.3f} dB")

    # repeat the trim point to show the mismatch draw was kept
    filter_.set(temp=TRIM_TEMP, vdd=TRIM_VDD, vtune_v=trim_vtune)
    repeat_q = filter_.response()["q"]
    repeat_offset = filter_.offset()
    filter_.set(temp=None, vdd=corner_vdd, vtune_v=vtune)
    if not abs(repeat_q - trim_q) <= REPEAT_Q_TOLERANCE:
        raise SimulationError(f"the trim point repeated gives Q {repeat_q:.4f} against {trim_q:.4f}, "
                              "so the mismatch draw changed during the trim")
    if not abs(repeat_offset - trim_offset) <= REPEAT_OFFSET_TOLERANCE:
        raise SimulationError(f"the trim point repeated gives an offset of {repeat_offset * 1e6:.3f} uV "
                              f"against {trim_offset * 1e6:.3f} uV, so the mismatch draw changed during the trim")
    figures = {
        "q": found["q"],
        "gain_db": found["gain_db"],
        "vtune_v": vtune,
        "f0_mhz": found["f0"] / 1e6,
        "trim_q": trim_q,
        "q_drift": found["q"] - trim_q,
        "required_delta_pct": required_delta,
        "code_delta_pct": deltas[code],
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
    except (SimulationError, SearchError, ValueError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
