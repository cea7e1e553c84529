"""qtrim through the kit's stock OpenROAD flow, then OpenSTA at its slow and fast corners."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from filter_bench import ROOT, SimulationError, log, report, run_bench

CONFIG = ROOT / "flow" / "qtrim" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "qtrim" / "timing.tcl"
SDC = ROOT / "flow" / "qtrim" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "qtrim" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "qtrim" / "base"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")

# reports

DRC_LINE = re.compile(r"^\s*(?:srcs:|comment:|congestion information:|bbox = .* on Layer \S+)")
ANTENNA_LINE = re.compile(r"^\s*(?:Pin:|Layer:|Partial area ratio:|Cumulative area ratio:|Required ratio:)")
PATH_LINE = re.compile(r"^path (max|min) (\S+) slack (\S+) launch (\S+) (\S+) cell (\S+) (\S+) net (\S+) (\S+)$")


def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*violation type:", line):
            count += 1
        elif line.strip() and not DRC_LINE.match(line):
            raise ValueError(f"route DRC report line {number} not understood: {line.strip()}")
    return count


def antenna_count(text):
    """Nets listed in the antenna checker's report, which lists only violating nets."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Net:"):
            count += 1
        elif line.strip() and not ANTENNA_LINE.match(line):
            raise ValueError(f"antenna report line {number} not understood: {line.strip()}")
    return count


def _ratio(derated, plain, what):
    if plain <= 0:
        raise ValueError(f"timing: {what} has no underated delay")
    return derated / plain


def timing_figures(text):
    """Worst setup and hold slack in ns and the derate applied, from timing.tcl's output.

    The derate of a path is its delay with the SDC's derate over the same path without it,
    taken from the launch clock edge for register paths and from the port for input paths.
    Cell and net delays are also summed over all paths of a kind, since single net delays
    are too small to resolve one by one. derate_pct is the least of all three, unrounded.
    """
    endpoints, paths, done = {}, {"max": [], "min": []}, False
    for number, line in enumerate(text.splitlines(), 1):
        path = PATH_LINE.match(line)
        count = re.match(r"^timing: (max|min) endpoints (\d+)$", line)
        if path:
            values = [float(value) for value in path.groups()[2:]]
            paths[path[1]].append((path[2], *values))
        elif count:
            endpoints[count[1]] = int(count[2])
        elif line == "timing: done":
            done = True
        elif line.startswith("timing: corner ") or line.startswith("Warning: ") or not line.strip():
            continue
        else:
            raise ValueError(f"timing line {number} not understood: {line.strip()}")
    if not done:
        raise ValueError("timing: the report ends before 'timing: done'")
    for kind in ("max", "min"):
        if kind not in endpoints or endpoints[kind] == 0:
            raise ValueError(f"timing: no {kind} endpoints")
        if len(paths[kind]) != endpoints[kind]:
            raise ValueError(f"timing: {len(paths[kind])} {kind} paths against {endpoints[kind]} endpoints")

    # worst slack, ps to ns
    figures = {
        "setup_slack_ns": min(path[1] for path in paths["max"]) / 1000,
        "hold_slack_ns": min(path[1] for path in paths["min"]) / 1000,
    }

    # derate on every path, late on max and early on min
    derates = {"path": [], "cell": [], "net": []}
    for kind, sign in (("max", 1), ("min", -1)):
        for endpoint, _, launch, plain_launch, cell, plain_cell, net, plain_net in paths[kind]:
            ratio = _ratio(launch + cell + net, plain_launch + plain_cell + plain_net, f"the path to {endpoint}")
            derates["path"].append(sign * 100 * (ratio - 1))
        for part, index in (("cell", 4), ("net", 6)):
            derated = sum(path[index] for path in paths[kind])
            plain = sum(path[index + 1] for path in paths[kind])
            derates[part].append(sign * 100 * (_ratio(derated, plain, f"{part} delay of {kind} paths") - 1))
    for part, values in derates.items():
        figures[f"derate_{part}_pct"] = min(values)
    figures["derate_pct"] = min(min(values) for values in derates.values())
    figures["paths"] = len(paths["max"]) + len(paths["min"])
    return figures


# flow and timing runs

def require(path):
    if not path.is_file() or path.stat().st_size == 0 and path.suffix in (".v", ".spef", ".gds"):
        raise SimulationError(f"missing or empty {path.relative_to(ROOT)}")
    return path


def read_report(path):
    return require(path).read_text()


def flow_variable(name, environment):
    """A variable as the stock flow sees it with the project's configuration."""
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", f"{environment['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
        cwd=WORK, env=environment, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise SimulationError(f"the flow gives no {name}:\n{result.stderr[-1000:]}")
    return match[1].split()


def run_flow(folder, environment):
    log("flow: synthesis to routed GDS")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    with open(folder / "flow.log", "w") as flow_log:
        result = subprocess.run(
            ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}"],
            cwd=WORK, env=environment, stdout=flow_log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / "flow.log").read_text()[-2000:]
        raise SimulationError(f"the flow failed with exit {result.returncode}:\n{tail}")


def run_timing(folder, corner, liberty, environment):
    log(f"flow: OpenSTA at the {corner} corner ({Path(liberty).name})")
    environment = dict(environment, TIMING_CORNER=corner, TIMING_LIBERTY=liberty,
                       TIMING_NETLIST=str(RESULTS / "6_final.v"), TIMING_SPEF=str(RESULTS / "6_final.spef"),
                       TIMING_SDC=str(SDC))
    for name in ("TIMING_NETLIST", "TIMING_SPEF"):
        require(Path(environment[name]))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise SimulationError(f"OpenSTA failed at {corner}:\n{(result.stdout + result.stderr)[-2000:]}")
    return timing_figures(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise SimulationError("not run by the sign-off tool: SIGNOFF_DIR unset or missing")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing or not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        raise SimulationError("missing: " + ", ".join(missing + [name for name in ("FLOW_HOME", "PDK_ROOT")
                                                                 if not os.environ.get(name)]))
    environment = dict(os.environ, TMPDIR="/tmp")

    run_flow(folder, environment)
    route = route_drc_count(read_report(REPORTS / "5_route_drc.rpt"))
    antenna = antenna_count(read_report(REPORTS / "drt_antennas.log"))
    require(RESULTS / "6_final.gds")
    log(f"flow: {route} routing DRC violations, {antenna} antenna violations")

    figures = {}
    timings = []
    for corner in CORNERS:
        libraries = flow_variable(f"{corner.upper()}_LIB_FILES", environment)
        if len(libraries) != 1:
            raise SimulationError(f"{corner}: expected one Liberty file, found {len(libraries)}")
        timing = run_timing(folder, corner, libraries[0], environment)
        log(f"flow: {corner}: setup {timing['setup_slack_ns']:.3f} ns, hold {timing['hold_slack_ns']:.3f} ns, "
            f"derate {timing['derate_pct']:.4f} % over {timing['paths']} paths (least on a path "
            f"{timing['derate_path_pct']:.4f} %, on cells {timing['derate_cell_pct']:.4f} %, "
            f"on nets {timing['derate_net_pct']:.4f} %)")
        figures[f"setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
        timings.append(timing)

    # least derate over both corners
    for part in ("", "_path", "_cell", "_net"):
        figures[f"derate{part}_pct"] = min(timing[f"derate{part}_pct"] for timing in timings)
    figures.update(drc_violations=route + antenna,
                   route_drc_violations=route, antenna_violations=antenna)
    report(figures)


if __name__ == "__main__":
    run_bench("flow", main)
