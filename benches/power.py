"""Supply power at the 200 MHz tuning, from a transient."""

import os

from filter_bench import environment, Filter, log, report, run_bench, trim


SETTLE = 1e-6
SPAN = 1e-6


def main():
    _, _, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    filter_ = Filter(folder, "power")
    try:
        figures = trim(filter_, vdd)
        session = filter_.session
        log(f"transient of {(SETTLE + SPAN) * 1e6:g} us at vtune {figures['vtune_v']:.4f} V")
        session.run(f"tran 2n {SETTLE + SPAN}",
                    f"meas tran supply avg i(vsupply) from={SETTLE} to={SETTLE + SPAN}",
                    f"meas tran logic avg i(vlogic) from={SETTLE} to={SETTLE + SPAN}")
        supply = session.value("supply")
        logic = session.value("logic")
        vccd = float(os.environ["SIGNOFF_VCCD"])
    finally:
        filter_.close()
    report({
        "total_mw": -supply * vdd * 1e3,
        "supply_ma": -supply * 1e3,
        "logic_uw": -logic * vccd * 1e6,
        "code": figures["code"],
        "vtune_v": figures["vtune_v"],
    })


if __name__ == "__main__":
    run_bench("power", main)
