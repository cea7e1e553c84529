"""Input-referred noise and the regulators' share of output noise at f0, after trim."""

import math
import os

import filter_bench
from filter_bench import device_powers, environment, Filter, log, report, run_bench, trim


BENCH_PARTS = ("rsource", "rtune", "xcode")
RAIL_PARTS = ("xdut.xbias.", "xdut.xdiv_pin.", "xdut.xsoft.", "xdut.xreg_tune.",
              "xdut.xdiv_rail.", "xdut.xreg_aux.", "xdut.xladder.", "xdut.xoffset.")
SIGNAL_PARTS = ("xdut.xcoupler.", "xdut.xcore.")


def noise_at(session, freq):
    """Gain from the pads, and the output noise power of each device other than the bench's."""
    session.run(f"ac lin 1 {freq:g} {freq:g}")
    gain = session.value("abs((v(outp) - v(outn)) / (v(inp) - v(inn)))")
    session.run(f"noise v(outp,outn) vin lin 1 {freq:g} {freq:g} 1")
    printed = session.run("print all")
    total = session.value("onoise_spectrum")

    powers = device_powers(printed)
    if abs(sum(powers.values()) ** 0.5 / total - 1) > 0.02:
        raise ValueError(f"device sum {sum(powers.values()) ** 0.5:.4g} does not match total {total:.4g}")
    own = {name: power for name, power in powers.items() if not name.startswith(BENCH_PARTS)}
    return gain, own, len(powers)


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "noise", ".options sparse\n")
    try:
        figures = trim(filter_, float(os.environ["SIGNOFF_VDD"]))
        gain, own, count = noise_at(filter_.session, 200e6)
    finally:
        filter_.close()

    log(f"{count} noise sources, {count - len(own)} of them in the bench")
    density = sum(own.values()) ** 0.5
    report({
        "vin_nv": density / gain * 1e9,
        "reg_share_pct": filter_bench.noise_share(own, RAIL_PARTS),
        "gain_pad_db": 20 * math.log10(gain),
        "q": figures["q"],
        "code": figures["code"],
        "vtune_v": figures["vtune_v"],
    })


if __name__ == "__main__":
    run_bench("noise", main)
