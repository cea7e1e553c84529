"""Pin levels and impedances at the 200 MHz tuning, code 8."""

import numpy as np

from filter_bench import DECK_BODY, Filter, environment, log, report, run_bench


SOURCE_OHM = 50.0
SWEEP = "lin 161 160e6 240e6"
F0 = 200e6

# differential test current into outp and out of outn, zero except in the output run
OUTPUT_PROBE = """
.param out_ac=0
Iout_p 0 outp dc 0 ac {out_ac}
Iout_n outn 0 dc 0 ac {out_ac}
"""


def input_impedance(freq, v_drive_p, v_drive_n, v_inp, v_inn):
    """Differential impedance at inp and inn, from the drive behind SOURCE_OHM a side."""
    current = ((v_drive_p - v_inp) - (v_drive_n - v_inn)) / (2 * SOURCE_OHM)
    if np.any(current == 0):
        raise ValueError("input_impedance: no current into the inputs")
    return (v_inp - v_inn) / current


def parallel_gc(freq, impedance):
    """Conductance and capacitance in parallel that give the impedance.

    The conductance can be negative, because the gm1 gate sees node 1 through its
    drain-gate capacitance.
    """
    impedance = np.asarray(impedance)
    if np.any(impedance == 0) or not np.all(np.isfinite(impedance)):
        raise ValueError("parallel_gc: the impedance is zero or not finite")
    admittance = 1 / impedance
    return admittance.real, admittance.imag / (2 * np.pi * np.asarray(freq))


def at(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e3:
        raise ValueError(f"no point at {target:g} Hz in the sweep")
    return values[index]


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "pins", OUTPUT_PROBE)
    try:
        # tune to 200 MHz at code 8, then read the DC levels
        filter_.set(code=8, out_ac=0, in_ac=1)
        vtune, _ = filter_.tune()
        session = filter_.session
        session.run("op")
        levels = {name: session.value(f"v({name})") for name in ("outp", "outn", "rail_tune", "rail_aux")}
        tune_current = -session.value("i(vtune)")
        log(f"vtune {vtune:.4f} V draws {tune_current * 1e6:.3f} uA, outputs at {levels['outp']:.4f} "
            f"and {levels['outn']:.4f} V")

        # input impedance with the drive on
        session.run(f"ac {SWEEP}")
        data = session.table("input", "v(drive_p)", "v(drive_n)", "v(inp)", "v(inn)")
        freq = data[:, 0]
        columns = [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(4)]
        z_in = input_impedance(freq, *columns)

        # output impedance with the drive off and a test current at the outputs
        filter_.set(code=8, out_ac=1, in_ac=0, vtune_v=vtune)
        session.run(f"ac {SWEEP}")
        data = session.table("output", "v(outp)", "v(outn)")
        z_out = (data[:, 1] + 1j * data[:, 2]) - (data[:, 4] + 1j * data[:, 5])
    finally:
        filter_.close()

    g_in, c_in = parallel_gc(freq, z_in)
    peak = int(np.argmax(np.abs(z_out)))
    log(f"input {abs(at(freq, z_in, F0)):.1f} ohm at 200 MHz, output peak {abs(z_out[peak]) / 1e3:.2f} kohm "
        f"at {freq[peak] / 1e6:.1f} MHz")
    report({
        "vtune_v": vtune,
        "tune_input_kohm": vtune / tune_current / 1e3,
        "output_dc_v": (levels["outp"] + levels["outn"]) / 2,
        "output_offset_mv": (levels["outp"] - levels["outn"]) * 1e3,
        "rail_tune_v": levels["rail_tune"],
        "rail_aux_v": levels["rail_aux"],
        "input_ohm": abs(at(freq, z_in, F0)),
        "input_g_us": at(freq, g_in, F0) * 1e6,
        "input_c_ff": at(freq, c_in, F0) * 1e15,
        "output_peak_kohm": abs(z_out[peak]) / 1e3,
        "output_peak_mhz": freq[peak] / 1e6,
    })


if __name__ == "__main__":
    run_bench("pins", main)
