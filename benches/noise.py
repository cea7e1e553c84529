"""Input-referred noise and the regulators' share of output noise at f0, after trim."""

import math
import os
import re

import filter_bench
from filter_bench import environment, Filter, log, report, run_bench, trim


BENCH_PARTS = ("rsource", "rtune", "xcode")
RAIL_PARTS = ("xdut.xbias.", "xdut.xdiv_pin.", "xdut.xsoft.", "xdut.xreg_tune.",
              "xdut.xdiv_rail.", "xdut.xreg_aux.", "xdut.xladder.")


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


def main():
    _, _, folder = environment()
    filter_ = Filter(folder, "noise", ".options sparse\n")
    try:
        figures = trim(filter_, float(os.environ["SIGNOFF_VDD"]))
        session = filter_.session

        # gain from the pads and output noise at 200 MHz
        session.run("ac lin 1 200e6 200e6")
        gain = session.value("abs((v(outp) - v(outn)) / (v(inp) - v(inn)))")
        session.run("noise v(outp,outn) vin lin 1 200e6 200e6 1")
        printed = session.run("print all")
        total = session.value("onoise_spectrum")
    finally:
        filter_.close()

    powers = device_powers(printed)
    own = {name: power for name, power in powers.items() if not name.startswith(BENCH_PARTS)}
    log(f"{len(powers)} noise sources, {len(powers) - len(own)} of them in the bench")
    density = sum(own.values()) ** 0.5
    if abs(sum(powers.values()) ** 0.5 / total - 1) > 0.02:
        raise ValueError(f"device sum {sum(powers.values()) ** 0.5:.4g} does not match total {total:.4g}")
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
