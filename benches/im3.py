"""Two-tone intermodulation of the whole analog top, after trim."""

import os

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench, trim


TONE_PEAK = 0.02
F1, F2 = 200e6, 202e6
SETTLE = 200e-9
WINDOW = 500e-9
STEP = 40e-12


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "im3")
    try:
        figures = trim(filter_, float(os.environ["SIGNOFF_VDD"]))
        session = filter_.session

        # scale the source so each tone has 20 mV differential peak at the pads
        session.run("ac lin 1 200e6 200e6")
        division = session.value("abs((v(inp) - v(inn)) / v(drive))")
        peak = TONE_PEAK / division
        filter_.set(temp=None, tone1=peak, tone2=peak, in_ac=0)

        log(f"two tones of {peak * 1e3:.2f} mV at the source, {WINDOW * 1e9:.0f} ns window")
        session.run("save outp outn inp inn", f"tran {STEP} {SETTLE + WINDOW} 0 {STEP}",
                    "let out = v(outp) - v(outn)", "let pad = v(inp) - v(inn)")
        data = session.table("im3", "out", "pad")
    finally:
        filter_.close()

    time = data[:, 0]
    im3, tone1, tone2 = filter_bench.intermodulation(time, data[:, 1], F1, F2, SETTLE, WINDOW)
    pad1, pad2 = filter_bench.tone_amplitudes(time, data[:, 3], [F1, F2], SETTLE, WINDOW)
    report({
        "im3_dbc": im3,
        "tone_out_mv": 1e3 * min(tone1, tone2),
        "tone_pad_mv": 1e3 * min(pad1, pad2),
        "q": figures["q"],
        "code": figures["code"],
        "vtune_v": figures["vtune_v"],
    })


if __name__ == "__main__":
    run_bench("im3", main)
