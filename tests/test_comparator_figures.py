import os

import numpy as np
import pytest

from analysis import comparator_figures
from simulation.waveforms import WaveformError
from tests import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases")
DECOUPLING_OF = comparator_figures.decoupling
VDD = synthetic.VDD
STOP = 260e-6
GATE_STEP = 2e-9
DECOUPLING = {"vth_lo": 10e-12, "vth_hi_i": 5e-12, "vth_hi_r": 4e-12}
BASE = {"vth_lo": 0.3, "vth_hi_i": 0.455, "vth_hi_r": 0.44}
KICK_TIMES = (-synthetic.EDGE / 2, synthetic.EDGE / 2, 0.5e-6, 2.5e-6)
LATE_AT = 150e-6

# both loops with unequal delays and slopes, and phases that keep every edge of one loop at least
# 3 us away from the other loop's edges
LOOP_I = {"upper": "vth_hi_i", "rise": 7.5e3, "fall": 5.0e3, "tau_up": 1.0e-6, "tau_down": 2.0e-6,
          "start": 0.0}
LOOP_R = {"upper": "vth_hi_r", "rise": 6.0e3, "fall": 5.0e3, "tau_up": 0.8e-6, "tau_down": 1.4e-6,
          "start": 17e-6}


def loop_edges(loop):
    """Ramp breakpoints and output edges of one loop, starting at its lowest point."""
    low, high = BASE["vth_lo"], BASE[loop["upper"]]
    time, value = loop["start"], low - loop["fall"] * loop["tau_down"]
    ramp, rises, falls = [(0.0, value)], [], []
    if time > 0:
        ramp.append((time, value))
    while time < STOP:
        time += (high - value) / loop["rise"] + loop["tau_up"]
        value = high + loop["rise"] * loop["tau_up"]
        ramp.append((time, value))
        rises.append(time)
        time += (value - low) / loop["fall"] + loop["tau_down"]
        value = low - loop["fall"] * loop["tau_down"]
        ramp.append((time, value))
        falls.append(time)
    return ramp, rises, falls


def select_gates(rises, falls, late=0.0):
    """Break-before-make select drive around each output edge: the upper pair opens before the
    output rises, and the lower pair opens before the upper pair closes. A late pmos of the upper
    pair overlaps the lower pair by late seconds at one rising edge."""
    late_edge = min(rises, key=lambda edge: abs(edge - LATE_AT))
    enable, upper_off, lower_off = [], [], []
    for edge in rises:
        delay = late if late and edge == late_edge else -GATE_STEP
        enable.append((edge - 2 * GATE_STEP, 0.0))
        upper_off.append((edge + delay, VDD))
        lower_off.append((edge + GATE_STEP, 0.0))
    for edge in falls:
        lower_off.append((edge + GATE_STEP, VDD))
        enable.append((edge + 2 * GATE_STEP, VDD))
        upper_off.append((edge + 3 * GATE_STEP, 0.0))
    return (synthetic.level(sorted(enable), VDD), synthetic.level(sorted(upper_off), 0.0),
            synthetic.level(sorted(lower_off), VDD))


def kick(time, edge, step):
    """A threshold step at an output edge that holds for 0.5 us and recovers over 2 us."""
    return step * np.interp(time, [edge + offset for offset in KICK_TIMES], [0.0, 1.0, 1.0, 0.0],
                            left=0.0, right=0.0)


def loops_table(steps=None, late=None):
    """A run of both loops. steps maps (loop, threshold) to the steps at that loop's rising and
    falling edges, late maps a loop to the overlap of its select pairs at one edge."""
    steps = steps or {}
    late = late or {}
    signals, edges = {}, {}
    for name, loop in (("i", LOOP_I), ("r", LOOP_R)):
        ramp, rises, falls = loop_edges(loop)
        edges[name] = (rises, falls)
        signals[f"ramp_{name}"] = ramp
        signals[f"cmp_{name}"] = synthetic.level(sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]))
        enable, upper_off, lower_off = select_gates(rises, falls, late.get(name, 0.0))
        signals[f"enable_hi_{name}"] = enable
        signals[f"hi_off_{name}"] = upper_off
        signals[f"lo_off_{name}"] = lower_off
        for edge in rises + falls:
            signals[f"kick_{edge:.9e}"] = [(edge + offset, 0.0) for offset in KICK_TIMES]
    data = synthetic.table(signals, STOP)

    nearest = min(abs(a - b) for a in sum(edges["i"], []) for b in sum(edges["r"], []))
    assert nearest > 3e-6, "the synthetic loops' edges come too close"

    for name in BASE:
        data[name] = np.full_like(data["time"], BASE[name])
    for (loop, threshold), (at_rise, at_fall) in steps.items():
        rises, falls = edges[loop]
        for edge in rises:
            data[threshold] += kick(data["time"], edge, at_rise)
        for edge in falls:
            data[threshold] += kick(data["time"], edge, at_fall)
    return {name: values for name, values in data.items() if not name.startswith("kick_")}


def crossing_table(upper, edges, past, rate=0.27e3):
    """A slow ramp from 2 mV short of a threshold. edges is the number of output edges, the first
    of them where the ramp stands past the threshold by past volts."""
    threshold = BASE["vth_hi_i"] if upper else BASE["vth_lo"]
    direction = 1 if upper else -1
    start = threshold - direction * 2e-3
    first = (2e-3 + past) / rate
    stop = 60e-6
    levels = [VDD, 0.0] if upper else [0.0, VDD]
    changes = [(first + 0.02e-6 * index, levels[index % 2]) for index in range(edges)]
    signals = {"ramp_i": [(0.0, start), (stop, start + direction * rate * stop)],
               "cmp_i": synthetic.level(changes, 0.0 if upper else VDD),
               "vth_lo": [(0.0, BASE["vth_lo"]), (stop, BASE["vth_lo"])],
               "vth_hi_i": [(0.0, BASE["vth_hi_i"]), (stop, BASE["vth_hi_i"])]}
    return synthetic.table(signals, stop)


@pytest.fixture(autouse=True)
def nominal_decoupling(monkeypatch):
    monkeypatch.setattr(comparator_figures, "decoupling", lambda: dict(DECOUPLING))


def figures(steps=None, late=None, lower=(1, 3e-3), upper=(1, -0.7e-3)):
    return comparator_figures.figures(loops_table(steps, late), crossing_table(False, *lower),
                                      crossing_table(True, *upper), VDD)


# delay from the overshoot

def test_delays_of_both_turning_points():
    lines = figures()
    assert lines["tau_up_i_us"] == pytest.approx(1.0, abs=1e-3)
    assert lines["tau_down_i_us"] == pytest.approx(2.0, abs=1e-3)
    assert lines["tau_up_r_us"] == pytest.approx(0.8, abs=1e-3)
    assert lines["tau_down_r_us"] == pytest.approx(1.4, abs=1e-3)
    assert lines["tau_i_us"] == pytest.approx(1.5, abs=1e-3)
    assert lines["tau_r_us"] == pytest.approx(1.1, abs=1e-3)
    assert lines["tau_us"] == pytest.approx(1.3, abs=1e-3)


def test_periods_of_both_loops():
    lines = figures()
    assert lines["period_i_us"] == pytest.approx(23.0 + 34.5, abs=1e-3)
    assert lines["period_r_us"] == pytest.approx(25.3 + 30.36, abs=1e-3)


def test_flat_ramp_before_an_edge_fails():
    data = loops_table()
    data["ramp_r"] = np.full_like(data["time"], 0.4)
    with pytest.raises(WaveformError, match="ramp_r does not move toward its threshold"):
        comparator_figures.figures(data, crossing_table(False, 1, 3e-3), crossing_table(True, 1, 0.0), VDD)


def test_loop_without_a_whole_period_fails():
    data = loops_table()
    data["cmp_i"] = np.where(data["time"] < 100e-6, data["cmp_i"], 0.0)
    with pytest.raises(WaveformError, match="cmp_i has no"):
        comparator_figures.figures(data, crossing_table(False, 1, 3e-3), crossing_table(True, 1, 0.0), VDD)


# threshold steps at the other comparator's decision and each loop's charge

STEPS = {("i", "vth_lo"): (0.25e-3, -0.1e-3), ("i", "vth_hi_i"): (0.9e-3, -0.3e-3),
         ("i", "vth_hi_r"): (0.5e-3, 0.0), ("r", "vth_lo"): (-0.3e-3, 0.1e-3),
         ("r", "vth_hi_r"): (0.4e-3, -0.05e-3), ("r", "vth_hi_i"): (0.2e-3, 0.0)}


def swapped(steps):
    """The same steps with the roles of the two loops exchanged."""
    names = {"i": "r", "r": "i", "vth_lo": "vth_lo", "vth_hi_i": "vth_hi_r", "vth_hi_r": "vth_hi_i"}
    return {(names[loop], names[threshold]): value for (loop, threshold), value in steps.items()}


def test_step_of_the_other_comparators_threshold():
    lines = figures(STEPS)
    assert lines["threshold_step_mv"] == pytest.approx(0.5, abs=1e-3)
    assert lines["own_step_mv"] == pytest.approx(0.9, abs=1e-3)


def test_steps_with_the_loops_exchanged():
    lines = figures(swapped(STEPS))
    assert lines["threshold_step_mv"] == pytest.approx(0.5, abs=1e-3)
    assert lines["own_step_mv"] == pytest.approx(0.9, abs=1e-3)


def test_largest_step_is_taken_by_its_size():
    steps = dict(STEPS)
    steps[("r", "vth_lo")] = (-0.7e-3, 0.1e-3)
    assert figures(steps)["threshold_step_mv"] == pytest.approx(0.7, abs=1e-3)


def test_net_charge_of_a_period():
    lines = figures(STEPS)
    assert lines["charge_vth_lo_i_fc"] == pytest.approx(0.15e-3 * 10e-12 * 1e15, abs=1e-3)
    assert lines["charge_vth_hi_i_i_fc"] == pytest.approx(0.6e-3 * 5e-12 * 1e15, abs=1e-3)
    assert lines["charge_vth_lo_r_fc"] == pytest.approx(-0.2e-3 * 10e-12 * 1e15, abs=1e-3)
    assert lines["charge_vth_hi_r_r_fc"] == pytest.approx(0.35e-3 * 4e-12 * 1e15, abs=1e-3)
    assert lines["charge_fc"] == pytest.approx(3.0, abs=1e-3)


def test_charge_with_the_loops_exchanged():
    lines = figures(swapped(STEPS))
    assert lines["charge_vth_lo_r_fc"] == pytest.approx(1.5, abs=1e-3)
    assert lines["charge_vth_hi_r_r_fc"] == pytest.approx(0.6e-3 * 4e-12 * 1e15, abs=1e-3)
    assert lines["charge_vth_lo_i_fc"] == pytest.approx(-2.0, abs=1e-3)
    assert lines["charge_vth_hi_i_i_fc"] == pytest.approx(0.35e-3 * 5e-12 * 1e15, abs=1e-3)
    assert lines["charge_fc"] == pytest.approx(2.4, abs=1e-3)


def test_decoupling_of_a_netlist(tmp_path):
    path = tmp_path / "tripgen.spice"
    path.write_text(".subckt tripgen vdd vss vth_lo vth_hi_r vth_hi_i\n"
                    "xa vth_lo vss cap_cmim w=10u l=20u\n"
                    "xb vth_lo vss cap_cmim w=10u l=20u\n"
                    "xc vth_hi_r vss cap_cmim w=30u l=30u\n"
                    "xd vth_hi_i vss cap_cmim w=5u l=40u\n"
                    ".ends tripgen\n")
    capacitance = DECOUPLING_OF(str(path))
    assert capacitance["vth_lo"] == pytest.approx(2 * (1.5e-15 * 200 + 40e-18 * 60), rel=1e-9)
    assert capacitance["vth_hi_r"] == pytest.approx(1.5e-15 * 900 + 40e-18 * 120, rel=1e-9)
    assert capacitance["vth_hi_i"] == pytest.approx(1.5e-15 * 200 + 40e-18 * 90, rel=1e-9)


def test_threshold_without_decoupling_fails(tmp_path):
    path = tmp_path / "tripgen.spice"
    path.write_text("xa vth_lo vss cap_cmim w=10u l=20u\nxc vth_hi_r vss cap_cmim w=30u l=30u\n")
    with pytest.raises(WaveformError, match="no decoupling on vth_hi_i"):
        DECOUPLING_OF(str(path))


# break-before-make overlap

def test_break_before_make_has_no_overlap():
    assert figures()["overlap_ns"] == 0.0


def test_overlap_of_a_late_switch():
    assert figures(late={"i": 40e-9})["overlap_ns"] == pytest.approx(40.0, abs=0.1)


def test_longest_overlap_of_either_loop():
    assert figures(late={"i": 40e-9, "r": 25e-9})["overlap_ns"] == pytest.approx(40.0, abs=0.1)
    assert figures(late={"i": 25e-9, "r": 40e-9})["overlap_ns"] == pytest.approx(40.0, abs=0.1)


def test_overlap_at_the_start_counts():
    data = loops_table()
    data["lo_off_i"] = np.where(data["time"] < 1e-9, 0.0, data["lo_off_i"])
    lines = comparator_figures.figures(data, crossing_table(False, 1, 3e-3), crossing_table(True, 1, 0.0), VDD)
    assert lines["overlap_ns"] > 0


# slow crossings

def test_single_edges_and_their_trip_points():
    lines = figures()
    assert lines["slow_edges_lo"] == 1 and lines["slow_edges_hi"] == 1
    assert lines["edge_count_error"] == 0
    assert lines["slow_trip_lo_mv"] == pytest.approx(3.0, abs=0.02)
    assert lines["slow_trip_hi_mv"] == pytest.approx(-0.7, abs=0.02)


def test_lower_trip_is_positive_below_the_threshold():
    lines = figures(lower=(1, -0.5e-3), upper=(1, 1.2e-3))
    assert lines["slow_trip_lo_mv"] == pytest.approx(-0.5, abs=0.02)
    assert lines["slow_trip_hi_mv"] == pytest.approx(1.2, abs=0.02)


def test_three_edges_at_either_threshold():
    lines = figures(lower=(3, 3e-3), upper=(1, 0.0))
    assert lines["slow_edges_lo"] == 3 and lines["slow_edges_hi"] == 1
    assert lines["edge_count_error"] == 2
    assert lines["slow_trip_lo_mv"] == pytest.approx(3.0, abs=0.02)
    lines = figures(lower=(1, 3e-3), upper=(3, 0.0))
    assert lines["slow_edges_lo"] == 1 and lines["slow_edges_hi"] == 3
    assert lines["edge_count_error"] == 2


def test_crossing_without_an_edge():
    lines = figures(lower=(1, 3e-3), upper=(0, 0.0))
    assert lines["slow_edges_hi"] == 0
    assert "slow_trip_hi_mv" not in lines
    assert lines["edge_count_error"] == 1
    lines = figures(lower=(0, 3e-3), upper=(1, 0.0))
    assert lines["slow_edges_lo"] == 0
    assert "slow_trip_lo_mv" not in lines
    assert lines["edge_count_error"] == 1


# the post on its files

def write_run(folder, loops=None, drop=None):
    loops = loops or loops_table()
    for name, data in (("loops", loops), ("lower", crossing_table(False, 1, 3e-3)),
                       ("upper", crossing_table(True, 1, -0.7e-3))):
        columns = comparator_figures.LOOP_COLUMNS if name == "loops" else comparator_figures.CROSSING_COLUMNS
        kept = [column for column in columns if column != drop]
        synthetic.write(folder / f"comparator_{name}.dat", {"time": data["time"], **{c: data[c] for c in kept}})


def run_post(folder, monkeypatch, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return comparator_figures.main()


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    assert run_post(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "tau_us = 1.3\n" in out
    assert "overlap_ns = 0\n" in out
    assert "edge_count_error = 0\n" in out


def test_missing_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    os.remove(tmp_path / "comparator_upper.dat")
    assert run_post(tmp_path, monkeypatch) == 1


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, drop="lo_off_r")
    assert run_post(tmp_path, monkeypatch) == 1
    assert "no column lo_off_r" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    with open(os.path.join(CASES, "garbled_convert.dat")) as garbled:
        (tmp_path / "comparator_lower.dat").write_text(garbled.read())
    assert run_post(tmp_path, monkeypatch) == 1


def test_unparsed_number_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    text = (tmp_path / "comparator_loops.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "comparator_loops.dat").write_text("\n".join(text) + "\n")
    assert run_post(tmp_path, monkeypatch) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    assert run_post(tmp_path, monkeypatch, vdd="") == 2
