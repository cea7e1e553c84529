"""Supply power at the 200 MHz tuning, from a transient."""

import math
import os

from filter_bench import environment, Filter, log, report, run_bench, trim


SETTLE = 1e-6
SPAN = 1e-6

# source of each pin in the deck
SOURCES = {"supply": "vsupply", "logic": "vlogic", "tune": "vtune"}

# largest current a pin may hand back to its source, against the solver's residue
RESIDUE = 1e-12


def drawn_currents(averages):
    """Current that each pin draws from its source, from ngspice's branch currents.

    ngspice counts a source's current from its plus terminal through the source,
    so a pin that draws current shows a negative branch current.
    """
    missing = [pin for pin in SOURCES if pin not in averages]
    if missing:
        raise ValueError("no average current for " + ", ".join(missing))
    drawn = {}
    for pin in SOURCES:
        value = averages[pin]
        if not math.isfinite(value):
            raise ValueError(f"{pin}: the average current is not finite")
        if value > RESIDUE:
            raise ValueError(f"{pin}: the pin delivers {value * 1e6:.3f} uA into its source")
        drawn[pin] = -value
    return drawn


def main():
    _, _, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    filter_ = Filter(folder, "power")
    try:
        figures = trim(filter_, vdd)
        session = filter_.session
        log(f"transient of {(SETTLE + SPAN) * 1e6:g} us at vtune {figures['vtune_v']:.4f} V")
        session.run(f"tran 2n {SETTLE + SPAN}",
                    *[f"meas tran {pin} avg i({source}) from={SETTLE} to={SETTLE + SPAN}"
                      for pin, source in SOURCES.items()])
        drawn = drawn_currents({pin: session.value(pin) for pin in SOURCES})
    finally:
        filter_.close()
    log(f"vdd draws {drawn['supply'] * 1e3:.4f} mA, vccd {drawn['logic'] * 1e6:.4f} uA, "
        f"vtune {drawn['tune'] * 1e6:.4f} uA")
    report({
        "total_mw": drawn["supply"] * vdd * 1e3,
        "supply_ma": drawn["supply"] * 1e3,
        "logic_uw": drawn["logic"] * vccd * 1e6,
        "logic_ua": drawn["logic"] * 1e6,
        "tune_ua": drawn["tune"] * 1e6,
        "code": figures["code"],
        "vtune_v": figures["vtune_v"],
    })


if __name__ == "__main__":
    run_bench("power", main)
