"""Settling of rail_aux and of Q after a trim code load."""

import numpy as np

import filter_bench
from filter_bench import DECK_BODY, Filter, environment, log, report, run_bench


STEP_AT = 2e-6
RECORD = 10e-6
FINAL_SPAN = 2e-6
RAIL_TOLERANCE = 1e-3
Q_TOLERANCE = 0.05
LOAD_CHECK = 0.2

# code before and after each load, with the code whose Q sets the slope beside the new one
STEPS = {"7to8": (7, 8, 7), "8to7": (8, 7, 8), "0to15": (0, 15, 14), "15to0": (15, 0, 1)}
ONE_CODE = ("7to8", "8to7")
FULL_SPAN = ("0to15", "15to0")

SELECT = "code_select code={code}"
STEP_SELECT = "code_step before={code} after={code_after} at={step_at}"


class StepFilter(Filter):
    """The analog top with its selects switched from code to code_after at step_at."""

    def __init__(self, folder):
        if DECK_BODY.count(SELECT) != 1:
            raise ValueError("the shared deck body no longer selects the code as expected")
        body = DECK_BODY.replace(SELECT, STEP_SELECT) + ".param code_after=8 step_at=1\n"
        super().__init__(folder, "code_settling", body=body)


def q_band(q_new, q_side, delta_new, delta_side):
    """Band of delta, in %, that holds Q within Q_TOLERANCE of its value at the new code.

    Returns None when either code oscillates, where Q has no meaning.
    """
    if q_new is None or q_side is None or q_new <= 0 or q_side <= 0:
        return None
    if delta_new == delta_side or q_new == q_side:
        raise ValueError("two codes give the same delta or the same Q")
    return Q_TOLERANCE * abs((delta_new - delta_side) / (q_new - q_side))


def settle_times(time, rail_aux, rail_tune, final_aux, final_delta, band_pct, step_at=STEP_AT):
    """Time after the load at which rail_aux stays within RAIL_TOLERANCE of final_aux and delta
    within band_pct of final_delta, both taken from the new code's operating point.

    band_pct None gives no time for delta. A record that ends outside either band fails.
    """
    time, rail_aux, rail_tune = filter_bench._checked("settle_times", time, rail_aux, rail_tune)
    rail, _ = filter_bench.settling(time, rail_aux, final_aux, RAIL_TOLERANCE, step_at)
    if band_pct is None:
        return rail, None
    delta = 100 * (rail_aux / rail_tune - 1)
    q, _ = filter_bench.settling(time, delta, final_delta, band_pct / abs(final_delta), step_at)
    return rail, q


def point(filter_, code):
    """Q and delta at one code with the selects held."""
    filter_.set(code=code, code_after=code, step_at=1)
    try:
        q = filter_.response()["q"]
    except ValueError as error:
        log(f"  code {code:2d}: no Q ({error})")
        q = None
    delta = 100 * filter_.delta()
    aux = filter_.session.value("v(rail_aux)")
    text = "no Q" if q is None else f"Q {q:.3f}"
    log(f"  code {code:2d}: {text}, delta {delta:.4f} %, rail_aux {aux:.5f} V")
    return q, delta, aux


def main():
    _, _, folder = environment()
    filter_ = StepFilter(folder)
    times = {}
    try:
        # tune f0 to 200 MHz at code 8 at the corner, then hold vtune
        filter_.set(code=8, code_after=8, step_at=1)
        vtune, _ = filter_.tune()
        log(f"vtune {vtune:.4f} V for 200 MHz at code 8")

        # Q and delta at each code that a step reaches or reads its slope from
        codes = sorted({code for step in STEPS.values() for code in step})
        points = {code: point(filter_, code) for code in codes}

        for name, (before, after, side) in STEPS.items():
            band = q_band(points[after][0], points[side][0], points[after][1], points[side][1])
            filter_.set(code=before, code_after=after, step_at=STEP_AT)
            filter_.session.run(f"tran 10n {STEP_AT + RECORD} 0 10n")
            data = filter_.session.table(f"step_{name}", "v(rail_aux)", "v(rail_tune)")
            time, rail_aux, rail_tune = data[:, 0], data[:, 1], data[:, 3]

            # the record must start at the old code's rail and end at the new one's
            step = points[after][2] - points[before][2]
            start = rail_aux[time < STEP_AT].mean()
            end = rail_aux[time >= time[-1] - FINAL_SPAN].mean()
            if abs(start - points[before][2]) > LOAD_CHECK * abs(step) or \
                    abs(end - points[after][2]) > LOAD_CHECK * abs(step):
                raise ValueError(f"{name}: rail_aux runs from {start:.5f} to {end:.5f} V, against "
                                 f"{points[before][2]:.5f} and {points[after][2]:.5f} V at the two codes")

            rail, q = settle_times(time, rail_aux, rail_tune, points[after][2], points[after][1], band)
            times[name] = (rail, q)
            q_text = "Q oscillates at the new code" if q is None else \
                f"delta within {band:.4f} % (Q within {Q_TOLERANCE:g}) in {q * 1e6:.3f} us"
            log(f"code {before} to {after}: rail_aux {start:.5f} to {end:.5f} V, within "
                f"{RAIL_TOLERANCE * 100:g} % in {rail * 1e6:.3f} us, {q_text}")
    finally:
        filter_.close()

    figures = {"vtune_v": vtune}
    for name, (rail, q) in times.items():
        figures[f"rail_settle_{name}_us"] = rail * 1e6
        if q is not None:
            figures[f"q_settle_{name}_us"] = q * 1e6
    for group, names in (("step", ONE_CODE), ("span", FULL_SPAN)):
        figures[f"rail_settle_{group}_us"] = max(times[name][0] for name in names) * 1e6
        defined = [times[name][1] for name in names if times[name][1] is not None]
        if not defined:
            raise ValueError(f"no {group} reaches a code with a Q")
        figures[f"q_settle_{group}_us"] = max(defined) * 1e6
    report(figures)


if __name__ == "__main__":
    run_bench("code_settling", main)
