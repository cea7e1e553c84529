"""Filter measurements from simulated waveforms."""

import numpy as np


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


def noise_share(contributions, prefixes):
    """Percentage of total output noise power from devices whose names start with any prefix."""
    if not contributions:
        raise ValueError("noise_share: no device contributions")
    values = np.array(list(contributions.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("noise_share: a contribution is negative or not finite")
    total = values.sum()
    if total <= 0:
        raise ValueError("noise_share: the total output noise is zero")
    matched = [name for name in contributions if name.startswith(tuple(prefixes))]
    if not matched:
        raise ValueError("noise_share: no device matches " + ", ".join(prefixes))
    return 100.0 * sum(contributions[name] for name in matched) / total
