"""Decks of the command benches, built from the convert bench."""

import os

from simulation.ngspice import ROOT


def convert_deck(header, netlist, params):
    """The convert bench under signoff's header and cells, with params appended so they win."""
    with open(os.path.join(ROOT, "benches", "convert.sp")) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body,
                      *overrides, ".end", ""])
