import os
import shutil
import subprocess
import sys

import pytest

from analysis import logic_power

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "analysis",
                      "logic_power.py")
TINY_LIB = os.path.join(CASES, "tiny.lib")
TINY_NETLIST = os.path.join(CASES, "tiny_mapped.v")
RATES = {"cmp_i": 1e6, "cmp_r": 0.0, "clk": 2e6}


def run(*arguments, env=None):
    return subprocess.run([sys.executable, SCRIPT, "--f-cmp-i", "1e6", "--f-cmp-r", "0",
                           "--f-clk", "2e6", *arguments], capture_output=True, text=True, env=env)


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


@pytest.fixture
def pinned(monkeypatch):
    monkeypatch.setattr(logic_power, "ACTIVITY", 0.1)
    monkeypatch.setattr(logic_power, "SLEW", 0.1e-9)
    monkeypatch.setattr(logic_power, "WIRE_CAP", 2e-15)
    monkeypatch.setattr(logic_power, "PORT_CAP", 5e-15)


def tiny():
    with open(TINY_LIB) as handle:
        library = logic_power.Library(handle.read())
    with open(TINY_NETLIST) as handle:
        netlist = logic_power.Netlist(handle.read(), "ctrl")
    return library, netlist


def test_known_answer(pinned):
    library, netlist = tiny()
    result = logic_power.estimate(library, netlist, RATES)

    # clock: (0.020 + 0.020 pJ + 6 fF * 1 V^2) per edge, 1 MHz and 2 MHz
    clock = (0.040e-12 + 6e-15) * (1e6 + 2e6)

    # data at 0.1 of the clock: half (Q arc 0.05 pJ, 7 fF), inverter (0.02 pJ, 3 fF),
    # q (Q arc 0.05 pJ, 5 fF port)
    data = 1e5 * (0.050e-12 + 0.5 * 7e-15) + 1e5 * (0.020e-12 + 0.5 * 3e-15) \
        + 2e5 * (0.050e-12 + 0.5 * 5e-15)
    leakage = (2.0 + 2.0 + 0.5) * 1e-9

    assert result["flops"] == 2
    assert result["cells"] == 3
    assert result["flops_cmp_i"] == 1 and result["flops_clk"] == 1
    assert result["logic_leak_uw"] == pytest.approx(leakage * 1e6, rel=1e-9)
    assert result["logic_clock_uw"] == pytest.approx(clock * 1e6, rel=1e-9)
    assert result["logic_dynamic_uw"] == pytest.approx((clock + data) * 1e6, rel=1e-9)
    assert result["logic_uw"] == pytest.approx(0.1605, rel=1e-6)


def test_rates_scale_dynamic_power(pinned):
    library, netlist = tiny()
    slow = logic_power.estimate(library, netlist, RATES)
    fast = logic_power.estimate(library, netlist, {name: 2 * rate for name, rate in RATES.items()})
    assert fast["logic_dynamic_uw"] == pytest.approx(2 * slow["logic_dynamic_uw"], rel=1e-9)
    assert fast["logic_leak_uw"] == pytest.approx(slow["logic_leak_uw"], rel=1e-9)


def test_command_line_prints_figures():
    done = run("--no-synthesis", "--liberty", TINY_LIB, "--netlist", TINY_NETLIST)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    library, netlist = tiny()
    expected = logic_power.estimate(library, netlist, RATES)
    for name in ("logic_uw", "logic_leak_uw", "logic_dynamic_uw", "flops", "cells"):
        assert printed[name] == pytest.approx(expected[name], rel=1e-5)


def test_missing_netlist_fails():
    done = run("--no-synthesis", "--liberty", TINY_LIB,
               "--netlist", os.path.join(CASES, "absent_mapped.v"))
    assert done.returncode != 0
    assert "cannot read netlist" in done.stderr


def test_missing_liberty_fails():
    done = run("--no-synthesis", "--liberty", os.path.join(CASES, "absent.lib"),
               "--netlist", TINY_NETLIST)
    assert done.returncode != 0
    assert "cannot read liberty" in done.stderr


def test_garbled_liberty_fails():
    done = run("--no-synthesis", "--liberty", os.path.join(CASES, "garbled.lib"),
               "--netlist", TINY_NETLIST)
    assert done.returncode != 0
    assert "liberty" in done.stderr
    assert "logic_uw" not in done.stdout


def test_cell_missing_from_liberty_fails():
    done = run("--no-synthesis", "--liberty", TINY_LIB,
               "--netlist", os.path.join(CASES, "unknown_cell_mapped.v"))
    assert done.returncode != 0
    assert "tiny_nand is not in the liberty" in done.stderr


def test_missing_yosys_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run("--liberty", TINY_LIB, "--netlist", str(tmp_path / "mapped.v"), env=env)
    assert done.returncode != 0
    assert "yosys not found" in done.stderr


@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys not installed")
def test_failed_synthesis_fails(tmp_path):
    done = run("--liberty", TINY_LIB, "--source", os.path.join(CASES, "broken_ctrl.sv"),
               "--netlist", str(tmp_path / "mapped.v"))
    assert done.returncode != 0
    assert "synthesis failed" in done.stderr
