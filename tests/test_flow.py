"""Report parsing of the flow bench."""

from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"

# Written by hand in the router's report format, because the routed block has no violation.
ROUTE_DRC = """violation type: Short
\tsrcs: net _12_ net sel[3]
\tbbox = ( 21.39, 30.175 ) - ( 21.53, 30.315 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net _05_ obstruction
\tcomment: parallel run length
\tbbox = ( 18.2, 12.05 ) - ( 18.34, 12.2 ) on Layer met2
"""

ANTENNA = """Net: _07_
  Pin:   _20_/D_N (sky130_fd_sc_hd__nor4b_4)
    Layer: met2
      Partial area ratio:  412.30
      Required ratio:  400.00 (Side area) (VIOLATED)

Net: net3
  Pin:   input3/A (sky130_fd_sc_hd__buf_1)
    Layer: met3
      Cumulative area ratio: 1210.00
      Required ratio:  400.00 (Cumulative side area) (VIOLATED)
"""

PATH = "path {kind} {end} slack {slack} launch 0.0000 0.0000 cell {cell} 1000.0000 net {net} 2.0000"


def case(name):
    return (CASES / name).read_text()


def timing_text(paths):
    kinds = [path[0] for path in paths]
    lines = [f"timing: max endpoints {kinds.count('max')}", f"timing: min endpoints {kinds.count('min')}"]
    for kind, end, slack, cell, net in paths:
        lines.append(PATH.format(kind=kind, end=end, slack=slack, cell=cell, net=net))
    return "\n".join(lines + ["timing: done"])


# known reports
def test_known_timing_gives_known_figures():
    slow = flow.timing_figures(case("timing_slow.log"))
    assert slow["setup_slack_ns"] == pytest.approx(10.1840732)
    assert slow["hold_slack_ns"] == pytest.approx(0.206651)
    # recorded with a 5 % setting, whose least path derate reads just short of it
    assert slow["derate_pct"] == pytest.approx(4.99996, abs=1e-5)
    assert slow["derate_pct"] < 5.0
    assert slow["paths"] == 48
    assert slow["derate_cell_pct"] == pytest.approx(5.0, abs=1e-3)
    assert slow["derate_net_pct"] == pytest.approx(5.0, abs=0.01)
    fast = flow.timing_figures(case("timing_fast.log"))
    assert fast["hold_slack_ns"] == pytest.approx(0.4575, abs=1e-4)


def test_known_reports_give_known_counts():
    assert flow.route_drc_count(ROUTE_DRC) == 2
    assert flow.antenna_count(ANTENNA) == 2
    assert flow.route_drc_count("") == 0
    assert flow.antenna_count("") == 0


# the worst slack in either order, and a derate that is missing on one part
@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_both_orders(order):
    paths = [("max", "sel[1]", "900.0", "1050.0", "2.1"), ("max", "sel[2]", "-300.0", "1050.0", "2.1"),
             ("min", "sel[1]", "150.0", "950.0", "1.9"), ("min", "sel[2]", "40.0", "950.0", "1.9")]
    figures = flow.timing_figures(timing_text(paths[::order]))
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(0.04)
    assert figures["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("cell, net, derate", [("1100.0", "2.2", 10.0), ("1050.0", "2.0", 0.0),
                                               ("1000.0", "2.1", 0.0), ("1025.0", "2.05", 2.5)])
def test_derate_is_the_least_applied(cell, net, derate):
    paths = [("max", "sel[1]", "900.0", cell, net), ("min", "sel[1]", "40.0", "950.0", "1.9")]
    assert flow.timing_figures(timing_text(paths))["derate_pct"] == pytest.approx(min(derate, 5.0))


def test_early_derate_counts_with_its_sign():
    paths = [("max", "sel[1]", "900.0", "1050.0", "2.1"), ("min", "sel[1]", "40.0", "1050.0", "2.1")]
    assert flow.timing_figures(timing_text(paths))["derate_pct"] == pytest.approx(-5.0)


# garbled or missing reports
@pytest.mark.parametrize("damage", ["unfinished", "stray", "count", "empty", "no_min", "number"])
def test_garbled_timing_fails(damage):
    text = case("timing_slow.log")
    if damage == "unfinished":
        text = text.replace("timing: done", "")
    elif damage == "stray":
        text = text.replace("timing: done", "Error: cannot read spef\ntiming: done")
    elif damage == "count":
        text = text.replace("max endpoints 24", "max endpoints 25")
    elif damage == "empty":
        text = ""
    elif damage == "no_min":
        text = "\n".join(line for line in text.splitlines() if "min" not in line)
    elif damage == "number":
        text = text.replace("slack 10184.0732", "slack ten")
    with pytest.raises(ValueError):
        flow.timing_figures(text)


@pytest.mark.parametrize("parse, text", [(flow.route_drc_count, ROUTE_DRC + "[ERROR DRT-0001] lost\n"),
                                         (flow.antenna_count, ANTENNA + "Found 2 net violations.\n")])
def test_garbled_report_fails(parse, text):
    with pytest.raises(ValueError):
        parse(text)


def test_missing_report_fails():
    with pytest.raises(flow.SimulationError):
        flow.read_report(flow.ROOT / "build" / "no_such_report.rpt")
