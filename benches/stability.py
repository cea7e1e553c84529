"""Phase margins, rail impedance and follower gate from the stability bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import filter_bench


IMPEDANCE_FREQ = 2e6


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count:
        raise ValueError(f"{path}: expected {count} complex vectors")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def condition(folder, vtune, code, loop):
    """Phase margin, crossover and 2 MHz impedance of one loop at one condition."""
    stem = folder / f"stability_{vtune}_{code}_{loop}"
    freq, (v_amp, v_drive) = columns(f"{stem}_v.txt", 2)
    freq_i, (i_return,) = columns(f"{stem}_i.txt", 1)
    freq_z, (v_rail,) = columns(f"{stem}_z.txt", 1)
    if not (np.array_equal(freq, freq_i) and np.array_equal(freq, freq_z)):
        raise ValueError(f"{stem}: the runs swept different frequencies")
    gain = filter_bench.loop_gain(v_amp, v_drive, i_return)
    margin, crossover = filter_bench.phase_margin(freq, gain)
    impedance = 10 ** np.interp(np.log10(IMPEDANCE_FREQ), np.log10(freq), np.log10(np.abs(v_rail)))
    return margin, crossover, impedance, 20 * np.log10(abs(gain[0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = sorted(folder.glob("stability_*_op.txt"))
    if len(names) != 6:
        raise ValueError(f"expected 6 operating points, found {len(names)}")
    worst = {"tune": (np.inf, None), "aux": (np.inf, None)}
    impedance = {"tune": 0.0, "aux": 0.0}
    gate = 0.0
    top = max(float(re.match(r"stability_([\d.]+)_", name.stem)[1]) for name in names)
    for name in names:
        vtune, code = re.match(r"stability_([\d.]+)_(-?\d+)_op", name.stem).groups()
        rails = np.loadtxt(name, ndmin=2)[0]
        if float(vtune) == top:
            gate = max(gate, rails[5])
        label = f"{vtune.replace('.', 'p')}_{'off' if code == '-1' else 'c' + code}"
        # a rail that has not followed vtune means the operating point is not a settled loop (a
        # transient operating point stopped inside an oscillation, say): no margin is left there
        error = rails[1] - float(vtune)
        settled = abs(error) <= filter_bench.RAIL_CHECK
        for loop in ("tune", "aux"):
            if not settled:
                print(f"  {loop} loop at vtune {vtune} V, code {code}: rail_tune is {error * 1e3:.2f} mV "
                      "from vtune, so the loop has not settled; its margin counts as 0 deg "
                      "and its 2 MHz impedance is left out",
                      file=sys.stderr)
                print(f"pm_{loop}_{label}_deg = 0.00")
                worst[loop] = min(worst[loop], (0.0, label))
                continue
            margin, crossover, z_rail, low_gain = condition(folder, vtune, code, loop)
            print(f"  {loop} loop at vtune {vtune} V, code {code}: gain {low_gain:.1f} dB at the "
                  f"lowest frequency, PM {margin:.1f} deg at {crossover / 1e6:.2f} MHz, "
                  f"{z_rail:.1f} ohm at 2 MHz", file=sys.stderr)
            print(f"pm_{loop}_{label}_deg = {margin:.2f}")
            if margin < worst[loop][0]:
                worst[loop] = (margin, label)
            if code != "-1":
                impedance[loop] = max(impedance[loop], z_rail)
    print(f"pm_tune_deg = {worst['tune'][0]:.2f}")
    print(f"pm_aux_deg = {worst['aux'][0]:.2f}")
    print(f"z_tune_2mhz_ohm = {impedance['tune']:.2f}")
    print(f"z_aux_2mhz_ohm = {impedance['aux']:.2f}")
    print(f"gate_tune_v = {gate:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, AttributeError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
