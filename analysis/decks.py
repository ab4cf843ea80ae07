"""Decks of the command benches, built from the convert bench and run in ngspice."""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimulationError(RuntimeError):
    pass


def convert_deck(header, netlist, params):
    """The convert bench under signoff's header and cells, with params appended so they win."""
    with open(os.path.join(ROOT, "benches", "convert.sp")) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body,
                      *overrides, ".end", ""])


def run(deck_text, folder, name="run"):
    """Run one deck in folder with the kit's spiceinit, raising on any failure."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}")
    failure = log_failure(text)
    if failure:
        raise SimulationError(f"'{failure}' in {name}.log of {folder}")
    return text


def log_failure(text):
    """The first sign of a failed run in an ngspice log, or None."""
    for marker in ("Error:", "error:", "Timestep too small"):
        if marker in text:
            return marker
    # a singular matrix that ngspice reports as a warning during the operating point is retried
    # with gmin stepping, so only an unwarned one voids the run
    for line in text.splitlines():
        if "singular matrix" in line and not line.startswith("Warning:"):
            return "singular matrix"
    return None
