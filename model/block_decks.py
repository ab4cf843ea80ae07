"""Decks of the model's block runs, filled from benches/model and run in ngspice."""

import os
import re

from simulation import ngspice
from simulation.ngspice import ROOT, SimulationError, log_failure

TEMPLATES = os.path.join(ROOT, "benches", "model")

# ngspice falls back to a transient operating point when gmin and source stepping fail, and that
# point can be taken before the bias tree has settled, so a run that needed one is void
MORE_FAILURES = ("Transient op", "Too many iterations without convergence", "simulation(s) aborted",
                 "is not available")


def fill(template, header, netlist, params):
    """A template deck under signoff's header and cells, with params appended so they win."""
    with open(os.path.join(TEMPLATES, template)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    overrides = [f".param {name}={number(value)}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *overrides,
                      ".end", ""])


def number(value):
    return f"{value:.10g}" if isinstance(value, float) else str(value)


def failure(text):
    """The first sign of a failed run in one ngspice output stream, or None."""
    found = log_failure(text)
    if found:
        return found
    for marker in MORE_FAILURES:
        if marker in text:
            return marker
    return None


def run(template, folder, header, netlist, params=None):
    """Run one filled template in its own folder, with its CPU time, raising on any failure."""
    name = os.path.splitext(template)[0]
    return ngspice.run(fill(template, header, netlist, params or {}), folder, name, failure)


def echoed(text, names):
    """Values that a deck printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SimulationError(f"{name} = {found[0]} is not a number") from error
    return values


def core_is_extracted(netlist):
    with open(netlist) as handle:
        return any(line.startswith("* core, extracted") for line in handle)
