"""Two-tone intermodulation of the whole analog top, after trim."""

import os

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench, trim


TONE_PEAK = 0.02
F1, F2 = 200e6, 202e6
SETTLE = 200e-9
WINDOW = 500e-9
STEP = 40e-12


def pad_division(session):
    """Differential pad voltage per volt of the drive source at the first tone."""
    session.run(f"ac lin 1 {F1:g} {F1:g}")
    return session.value("abs((v(inp) - v(inn)) / v(drive))")


def two_tones(filter_, peak, name="im3"):
    """IM3 and tone amplitudes for two tones of peak volts each at the source."""
    filter_.set(temp=None, tone1=peak, tone2=peak, in_ac=0)
    log(f"two tones of {peak * 1e3:.2f} mV at the source, {WINDOW * 1e9:.0f} ns window")
    filter_.session.run("save outp outn inp inn", f"tran {STEP} {SETTLE + WINDOW} 0 {STEP}",
                        "let out = v(outp) - v(outn)", "let pad = v(inp) - v(inn)")
    data = filter_.session.table(name, "out", "pad")

    time = data[:, 0]
    im3, tone1, tone2 = filter_bench.intermodulation(time, data[:, 1], F1, F2, SETTLE, WINDOW)
    pad1, pad2 = filter_bench.tone_amplitudes(time, data[:, 3], [F1, F2], SETTLE, WINDOW)
    return {
        "im3_dbc": im3,
        "tone_out_mv": 1e3 * min(tone1, tone2),
        "tone_pad_mv": 1e3 * min(pad1, pad2),
    }


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "im3")
    try:
        figures = trim(filter_, float(os.environ["SIGNOFF_VDD"]))

        # scale the source so each tone has 20 mV differential peak at the pads
        peak = TONE_PEAK / pad_division(filter_.session)
        found = two_tones(filter_, peak)
    finally:
        filter_.close()

    found.update(q=figures["q"], code=figures["code"], vtune_v=figures["vtune_v"])
    report(found)


if __name__ == "__main__":
    run_bench("im3", main)
