"""The analog top with a checked operating point."""

import filter_bench
from filter_bench import DECK_BODY, Filter, log


FALLBACK = "Transient op started"
RAIL_CHECK = 5e-3

# When gmin and source stepping both fail, ngspice takes the operating point from a transient of
# 10 us, which leaves the soft start's reference filter short of its final value (rail_tune 51 mV
# low at ss_cold, code 7). A transient of 200 us settles it.
OPTRAN = "optran 1 1 1 100n 200u 0"


class SettledFilter(Filter):
    """Filter whose every reload solves the operating point and checks that rail_tune follows vtune."""

    def __init__(self, folder, name, body=DECK_BODY):
        deck = filter_bench.write_deck(folder, f"{name}.sp", f"gmc_bpf {name} bench", body)
        self.session = filter_bench.Session(deck, folder / f"{name}.log")
        self.params = {}
        self.temp = None
        self.evaluations = 0
        self.session.run(OPTRAN)

    def set(self, temp=None, **params):
        super().set(temp, **params)
        text = self.session.run("op")
        if FALLBACK in text:
            log("  operating point taken from a transient")
        error = self.session.value("v(rail_tune) - v(vtune)")
        if abs(error) > RAIL_CHECK:
            raise filter_bench.SimulationError(f"rail_tune is {error * 1e3:.2f} mV from vtune at the "
                                               "operating point, so the soft start has not settled")
