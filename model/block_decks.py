"""Decks of the model's block runs, filled from benches/model and run in ngspice."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from analysis.decks import ROOT, SimulationError, log_failure

TEMPLATES = os.path.join(ROOT, "benches", "model")

# ngspice falls back to a transient operating point when gmin and source stepping fail, and that
# point can be taken before the bias tree has settled, so a run that needed one is void
MORE_FAILURES = ("Transient op", "Too many iterations without convergence", "simulation(s) aborted",
                 "is not available")


@dataclass
class Run:
    name: str
    folder: str
    log: str
    cpu_s: float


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
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    name = os.path.splitext(template)[0]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(fill(template, header, netlist, params or {}))

    # stdout and stderr go to their own files, because the models' debug lines on one stream
    # otherwise split ngspice's warnings on the other in mid-line
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log_path, error_path = os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment,
                                   stdout=log, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as log, open(error_path) as errors:
        text, error_text = log.read(), errors.read()

    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {deck}")
    for stream, content in ((log_path, text), (error_path, error_text)):
        found = failure(content)
        if found:
            raise SimulationError(f"'{found}' in {stream}")
    return Run(name, folder, text, usage.ru_utime + usage.ru_stime)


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
