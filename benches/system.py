"""The whole circuit in time: trim loaded through qtrim's pins, then a 200 MHz tone."""

import os

import numpy as np

import filter_bench
from filter_bench import environment, Filter, log, report, ROOT, run_bench, Session, trim, write_deck


RAMP = 1e-6
RESET_EDGES = (1.1e-6, 1.3e-6, 1.6e-6)
LOAD_AT = 2.0e-6
CLOCK_PERIOD = 50e-9
CLOCKS = 20
EDGE = 1e-9
TONE_START = 20e-6
TONE_CYCLES = 40
WINDOW_CYCLES = 10
TONE_PEAK = 0.02
F0 = 200e6
POINTS_PER_CYCLE = 20


def pwl(points):
    return "pwl(" + " ".join(f"{time:.10e} {value:.6g}" for time, value in points) + ")"


def levels(edges, high):
    """A logic level that starts low and toggles at each edge time."""
    points, level = [(0, 0.0)], 0.0
    for at in edges:
        points += [(at, level), (at + EDGE, high - level)]
        level = high - level
    return pwl(points)


def clock(high):
    points = [(0, 0.0)]
    for index in range(CLOCKS):
        rise = LOAD_AT + (index + 0.5) * CLOCK_PERIOD
        points += [(rise, 0.0), (rise + EDGE, high), (rise + CLOCK_PERIOD / 2, high),
                   (rise + CLOCK_PERIOD / 2 + EDGE, 0.0)]
    return pwl(points)


def tone():
    """A sine that starts at zero after the rails settle, sampled finely enough to keep its shape."""
    count = TONE_CYCLES * POINTS_PER_CYCLE
    times = TONE_START + np.arange(count + 1) / (F0 * POINTS_PER_CYCLE)
    values = TONE_PEAK * np.sin(2 * np.pi * F0 * (times - TONE_START))
    return pwl([(0, 0.0)] + list(zip(times, values)))


def deck_body(vdd, vccd, vtune, code):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"Vsupply vdd 0 {pwl([(0, 0), (RAMP, vdd)])}",
        f"Vlogic vccd 0 {pwl([(0, 0), (RAMP, vccd)])}",
        f"Vtune vtune_source 0 {vtune!r}",
        f"Vin drive 0 {tone()}",
        f"Vreset reset_source 0 {levels(RESET_EDGES, vccd)}",
        f"Vload load_source 0 {levels((LOAD_AT, LOAD_AT + (CLOCKS + 1) * CLOCK_PERIOD), vccd)}",
        f"Vclock clock_source 0 {clock(vccd)}",
    ]
    for bit, level in zip((3, 2, 1, 0), bits):
        lines.append(f"Vcode{bit} code{bit}_source 0 {levels((LOAD_AT - 0.2e-6,), vccd * level)}")

    # logic pins behind 1 kohm, as from the chip's own drivers; reset pulses once after vccd is up
    for pin in ("reset", "load", "clock", "code3", "code2", "code1", "code0"):
        lines.append(f"R{pin} {pin}_source {pin} 1k")
    lines += [
        "xlogic clock reset load code3 code2 code1 code0",
        "+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8",
        f"+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd 0 qtrim_link vlogic={vccd!r}",
    ]
    return "\n".join(lines) + "\n"


def main():
    _, _, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vccd = float(os.environ["SIGNOFF_VCCD"])

    # search tuning and code as the trim bench does
    filter_ = Filter(folder, "system_search")
    try:
        figures = trim(filter_, vdd)
    finally:
        filter_.close()
    code, vtune = figures["code"], figures["vtune_v"]

    # power up, load the code through qtrim, then send the tone
    log(f"power-up with code {code} loaded through qtrim, vtune {vtune:.4f} V")
    # the link names its logic image by $ROOT, which ngspice itself does not expand
    link = (ROOT / "spice" / "qtrim_link.spice").read_text()
    body = link + "\n" + deck_body(vdd, vccd, vtune, code)
    deck = write_deck(folder, "system.sp", "gmc_bpf whole circuit in time", body)
    session = Session(deck, folder / "system.log")
    stop = TONE_START + TONE_CYCLES / F0
    try:
        session.run("save outp outn inp inn rail_tune rail_aux " + " ".join(f"sel{k}" for k in range(16)),
                    f"tran 10n {stop!r}",
                    "let out = v(outp) - v(outn)", "let pad = v(inp) - v(inn)")
        data = session.table("system", "out", "pad")
        selected = [session.value(f"v(sel{k})[length(v(sel{k})) - 1]") for k in range(16)]
        rails = [session.value(f"v({rail})[length(v({rail})) - 1]") for rail in ("rail_tune", "rail_aux")]
    finally:
        session.close()

    high = [k for k, level in enumerate(selected) if level > vccd / 2]
    if high != [code]:
        raise ValueError(f"qtrim selects taps {high}, not code {code}")
    start = stop - WINDOW_CYCLES / F0
    out, = filter_bench.tone_amplitudes(data[:, 0], data[:, 1], [F0], start, WINDOW_CYCLES / F0)
    pad, = filter_bench.tone_amplitudes(data[:, 0], data[:, 3], [F0], start, WINDOW_CYCLES / F0)
    report({
        "gain_db": 20 * np.log10(out / pad),
        "loaded_code": high[0],
        "vtune_v": vtune,
        "rail_tune_v": rails[0],
        "rail_aux_v": rails[1],
        "search_gain_db": figures["gain_db"],
    })


if __name__ == "__main__":
    run_bench("system", main)
