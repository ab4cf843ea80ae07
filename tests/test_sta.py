import json

import pytest

from analysis import sta
from analysis.flow_figures import route_violations

UNITS = """ time 1ns
 capacitance 1pF
 power 1pW
"""

ANNOTATION = """Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
"""

HEADER = """
                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
"""


def section(scene, check, slacks):
    kind = sta.CHECKS[check]
    text = f"checks {scene} {check}\n"
    for group, rows in slacks.items():
        text += f"{kind} group {group}\n{HEADER}"
        for name, slack in rows:
            state = "MET" if slack >= 0 else "VIOLATED"
            text += f"{name} (sg13g2_dfrbpq_1) 100.00 {100 - slack:.2f} {slack:.2f} ({state})\n"
        text += "\n"
    return text


def report(slow_setup=5.0, fast_setup=7.0, slow_hold=0.4, fast_hold=0.2, units=UNITS):
    def groups(slack):
        return {"cmp_i": [("edges[0]$_DFF_PN0_/D", slack), ("edges[1]/D", slack + 1)],
                "cmp_r": [("periods[0]/D", slack + 2)],
                "clk": [("valid/D", slack + 3)]}
    return (units + ANNOTATION
            + section("slow", "setup", groups(slow_setup))
            + section("slow", "hold", groups(slow_hold))
            + section("fast", "setup", groups(fast_setup))
            + section("fast", "hold", groups(fast_hold))
            + "checks done\n")


# timing

def test_worst_slacks_known_answer():
    sections = sta.parse_checks(report())
    assert sta.worst(sections, "setup").slack_ns == pytest.approx(5.0)
    assert sta.worst(sections, "hold").slack_ns == pytest.approx(0.2)
    assert sta.worst(sections, "hold").scene == "fast"
    assert sta.worst(sections, "setup").name == "edges[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)"
    assert all(len(endpoints) == 4 for endpoints in sections.values())


@pytest.mark.parametrize("slow, fast, scene", [(3.0, 6.0, "slow"), (6.0, 3.0, "fast")])
def test_worst_setup_either_corner(slow, fast, scene):
    worst = sta.worst(sta.parse_checks(report(slow_setup=slow, fast_setup=fast)), "setup")
    assert worst.slack_ns == pytest.approx(3.0)
    assert worst.scene == scene


@pytest.mark.parametrize("slow, fast, scene", [(0.1, 0.9, "slow"), (0.9, 0.1, "fast")])
def test_worst_hold_either_corner(slow, fast, scene):
    worst = sta.worst(sta.parse_checks(report(slow_hold=slow, fast_hold=fast)), "hold")
    assert worst.slack_ns == pytest.approx(0.1)
    assert worst.scene == scene


def test_violated_slack_is_negative():
    worst = sta.worst(sta.parse_checks(report(fast_hold=-0.35)), "hold")
    assert worst.slack_ns == pytest.approx(-0.35)


def test_time_unit_scales_to_ns():
    sections = sta.parse_checks(report(slow_setup=500.0, fast_setup=800.0,
                                       units=UNITS.replace("1ns", "1ps")))
    assert sta.worst(sections, "setup").slack_ns == pytest.approx(0.5)


def test_wider_columns_of_more_digits():
    text = report().replace("Required  Actual", "Required   Actual")
    text = text.replace("Delay   Delay   Slack", "Delay    Delay    Slack")
    assert sta.worst(sta.parse_checks(text), "hold").slack_ns == pytest.approx(0.2)


def test_empty_path_set_fails():
    text = UNITS + "".join(f"checks {scene} {check}\nNo paths found.\n"
                           for scene in sta.SCENES for check in sta.CHECKS) + "checks done\n"
    with pytest.raises(sta.StaError, match="no timed"):
        sta.parse_checks(text)


def test_missing_clock_group_fails():
    text = report().replace("max_delay/setup group clk", "max_delay/setup group asynchronous")
    with pytest.raises(sta.StaError, match="clk"):
        sta.parse_checks(text)


def test_missing_section_fails():
    text = report().replace("checks fast hold", "checks slow hold")
    with pytest.raises(sta.StaError):
        sta.parse_checks(text)


def test_truncated_report_fails():
    with pytest.raises(sta.StaError, match="ends before"):
        sta.parse_checks(report().replace("checks done\n", ""))


def test_garbled_row_fails():
    text = report().replace("periods[0]/D (sg13g2_dfrbpq_1) 100.00", "periods[0]/D ## 1oo.00")
    with pytest.raises(sta.StaError, match="unparsed line"):
        sta.parse_checks(text)


def test_hold_header_in_setup_section_fails():
    text = report().replace("max_delay/setup group cmp_r", "min_delay/hold group cmp_r", 1)
    with pytest.raises(sta.StaError, match="setup section"):
        sta.parse_checks(text)


def test_missing_time_unit_fails():
    with pytest.raises(sta.StaError, match="time unit"):
        sta.parse_checks(report(units=""))


# parasitics

def test_dummy_loads_may_lack_parasitics():
    assert sta.check_annotation(ANNOTATION) == 2


def test_unannotated_driver_fails():
    text = ANNOTATION.replace("Found 2", "Found 3").replace(" clkload1/Y\n",
                                                            " clkload1/Y\n _251_/Y\n")
    with pytest.raises(sta.StaError, match="_251_/Y"):
        sta.check_annotation(text)


def test_partial_annotation_fails():
    text = ANNOTATION.replace("Found 0 partially unannotated drivers.",
                              "Found 1 partially unannotated drivers.\n _300_/X")
    with pytest.raises(sta.StaError, match="partially"):
        sta.check_annotation(text)


def test_missing_annotation_report_fails():
    with pytest.raises(sta.StaError, match="annotation"):
        sta.check_annotation(UNITS)


# power

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.000000e-07 2.000000e-09 3.000000e-08 1.320000e-07  62.9%
Combinational        5.000000e-09 7.000000e-09 2.800000e-08 4.000000e-08  19.0%
Clock                1.600000e-08 1.400000e-08 8.000000e-09 3.800000e-08  18.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.210000e-07 2.300000e-08 6.600000e-08 2.100000e-07 100.0%
                            57.6%        11.0%        31.4%
"""

REGISTERS = "registers cmp_i 9\nregisters cmp_r 33\nregisters clk 12\nregisters all 54\n"


def test_power_known_answer():
    figures = sta.parse_power(UNITS + POWER)
    assert figures["logic_uw"] == pytest.approx(0.210)
    assert figures["logic_leak_uw"] == pytest.approx(0.066)
    assert figures["logic_internal_uw"] == pytest.approx(0.121)
    assert figures["logic_switching_uw"] == pytest.approx(0.023)
    assert figures["logic_dynamic_uw"] == pytest.approx(0.144)
    assert figures["logic_clock_uw"] == pytest.approx(0.038)


def test_power_total_that_does_not_add_up_fails():
    with pytest.raises(sta.StaError, match="sum"):
        sta.parse_power(POWER.replace("Total                1.210000e-07",
                                      "Total                2.420000e-07"))


def test_power_missing_group_fails():
    text = "\n".join(line for line in POWER.splitlines() if not line.startswith("Clock"))
    with pytest.raises(sta.StaError, match="Clock"):
        sta.parse_power(text)


def test_missing_power_report_fails():
    with pytest.raises(sta.StaError, match="no power report"):
        sta.parse_power(UNITS + REGISTERS)


def test_register_counts():
    assert sta.parse_registers(REGISTERS)["all"] == 54


def test_register_outside_every_clock_fails():
    with pytest.raises(sta.StaError, match="no clock"):
        sta.parse_registers(REGISTERS.replace("all 54", "all 55"))


CLOCKS = {"cmp_i": (25.7e3, 0.52), "cmp_r": (27.9e3, 0.5), "clk": (32768.0, 0.5)}


def test_power_rejects_a_zero_rate(tmp_path):
    clocks = dict(CLOCKS, cmp_i=(0.0, 0.5))
    with pytest.raises(sta.StaError, match="not positive"):
        sta.power(str(tmp_path / "ctrl.vcd"), "ctrl_tb/dut", clocks, str(tmp_path))


@pytest.mark.parametrize("duty", [0.0, 1.0])
def test_power_rejects_a_still_clock(tmp_path, duty):
    clocks = dict(CLOCKS, clk=(32768.0, duty))
    with pytest.raises(sta.StaError, match="duty of clk"):
        sta.power(str(tmp_path / "ctrl.vcd"), "ctrl_tb/dut", clocks, str(tmp_path))


def test_power_needs_every_clock(tmp_path):
    clocks = {name: CLOCKS[name] for name in ("cmp_i", "cmp_r")}
    with pytest.raises(sta.StaError, match="rates of"):
        sta.power(str(tmp_path / "ctrl.vcd"), "ctrl_tb/dut", clocks, str(tmp_path))


# activity annotation

ACTIVITY = """Annotated 1002 pin activities.
vcd          1002
unannotated     0
Unannotated pins:
"""


def test_activity_known_answer():
    assert sta.check_activity(ANNOTATION + ACTIVITY + REGISTERS + POWER) == 1002


def test_unannotated_pins_fail():
    text = ACTIVITY.replace("1002 pin", "1000 pin").replace("vcd          1002",
                                                           "vcd          1000")
    text = text.replace("unannotated     0", "unannotated     2") + " _395_/Q\n _396_/Q\n"
    with pytest.raises(sta.StaError, match="2 of 1002 pins .* _395_/Q"):
        sta.check_activity(text)


def test_nothing_annotated_fails():
    text = "Annotated 0 pin activities.\nunannotated  1002\nUnannotated pins:\n" + "".join(
        f" _{number}_/A\n" for number in range(1002))
    with pytest.raises(sta.StaError, match="0 pins annotated"):
        sta.check_activity(text)


def test_other_activity_origin_fails():
    text = ACTIVITY.replace("vcd          1002", "vcd          1000\ninput           2")
    text = text.replace("1002 pin", "1000 pin")
    with pytest.raises(sta.StaError, match="input"):
        sta.check_activity(text)


@pytest.mark.parametrize("text, message", [
    (ACTIVITY.replace("Annotated 1002 pin activities.\n", ""), "annotation count"),
    (ACTIVITY.replace("unannotated     0\n", ""), "no activity annotation report"),
    (ACTIVITY.replace("Unannotated pins:\n", ""), "no activity annotation report"),
    (ACTIVITY.replace("vcd          1002", "vcd          10O2"), "0 pins annotated"),
    (ACTIVITY.replace("unannotated     0", "unannotated     1"), "lists 0 pins, says 1"),
    (ACTIVITY + ACTIVITY, "annotation count"),
])
def test_missing_or_garbled_activity_report_fails(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.check_activity(text)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="sta not found"):
        sta.run(sta.TIMING_SCRIPT, {}, str(tmp_path / "timing.log"))


# routing

def metrics(**values):
    table = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
             "detailedroute__route__drc_errors__iter:0": 147}
    table.update(values)
    return json.dumps(table)


def test_route_violations_add_drc_and_antenna():
    assert route_violations(metrics()) == 5
    assert route_violations(metrics(detailedroute__route__drc_errors=0,
                                    detailedroute__antenna__violating__nets=0)) == 0


def test_missing_route_metric_fails():
    text = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(sta.StaError, match="antenna"):
        route_violations(text)


@pytest.mark.parametrize("value", [-1, 1.5, "0", None])
def test_route_metric_that_is_no_count_fails(value):
    with pytest.raises(sta.StaError, match="not a count"):
        route_violations(metrics(detailedroute__route__drc_errors=value))


def test_garbled_route_metrics_fail():
    with pytest.raises(sta.StaError, match="not JSON"):
        route_violations(metrics()[:40])
