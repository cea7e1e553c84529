"""Interactive ngspice session over a pipe, for searches that keep one mismatch draw."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^(?:.*\berror\b|.*doanalyses|.*timestep too small|.*no such vector"
                     r"|.*simulation\(s\) aborted|.*singular matrix)")
MARKER = "@@ready"


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that the sign-off tool gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return [Path(os.environ[name]) for name in names]


def write_deck(folder, name, title, body):
    """Write a deck that loads the corner, the cells and the SPICE levels, then body."""
    header, netlist, _ = environment()
    text = "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/fixture.spice",
        body.strip(),
        ".end",
        "",
    ])
    path = Path(folder) / name
    path.write_text(text.replace("$ROOT", str(ROOT)))
    return path


class Session:
    def __init__(self, deck, log):
        self.folder = Path(deck).parent
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run("echo start")

    def run(self, *commands):
        """Send commands and return what ngspice printed, failing on any error."""
        self.count += 1
        marker = f"{MARKER}{self.count}"
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError("ngspice ended during: " + "; ".join(commands))
        self.log.flush()
        text = "".join(lines)
        text_without_echo = "\n".join(line for line in text.split("\n") if "->" not in line)
        if FAILURE.search(text_without_echo):
            raise SimulationError("ngspice failed during: " + "; ".join(commands) + "\n" + text[-2000:])
        return text

    def value(self, expression):
        """A scalar from print."""
        text = self.run(f"print {expression}")
        lines = [line for line in text.split("\n") if "=" in line and "->" not in line]
        match = re.search(r"=\s*([-+0-9.eE]+)\s*$", lines[-1]) if lines else None
        if not match:
            raise SimulationError(f"no value printed for {expression}")
        return float(match[1])

    def table(self, name, *vectors):
        """Vectors of the current plot as columns, complex where ngspice holds them so."""
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.run(f"wrdata {path} " + " ".join(vectors))
        data = np.loadtxt(path, ndmin=2)
        return data

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()
