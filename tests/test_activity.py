import pytest

from analysis import activity
from model import stimulus

NAMES = ("cmp_i", "cmp_r", "clk")


def vcd(changes, start=1000, stop=101000, timescale="1ps", extra=""):
    """An Icarus-style dump of ctrl_tb/dut, with a same-named variable in a cell below it.

    changes maps a time to a list of (identifier, value) pairs; the initial values are
    those at start.
    """
    header = f"""$date
	today
$end
$version
	Icarus Verilog
$end
$timescale
	{timescale}
$end
$scope module ctrl_tb $end
$var wire 1 ! clk $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " cmp_i $end
$var wire 1 # cmp_r $end
$var wire 5 $ code [4:0] $end
$var wire 1 % \\edges[0] $end
{extra}$scope module _395_ $end
$var wire 1 & cmp_r $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
"""
    body = [f"#{start}", "$dumpvars", "0!", "1\"", "0#", "b00000 $", "0%", "1&", "$end"]
    for time in sorted(changes):
        body.append(f"#{time}")
        body += [f"{value}{identifier}" for identifier, value in changes[time]]
    body.append(f"#{stop}")
    return header + "\n".join(body) + "\n"


def clock(identifier, period, start=1000, stop=101000):
    """Changes of a clock that rises half a period after start, up to and including stop."""
    changes = {}
    time = start + period // 2
    value = 1
    while time <= stop:
        changes.setdefault(time, []).append((identifier, str(value)))
        time += period // 2
        value ^= 1
    return changes


def merged(*parts):
    changes = {}
    for part in parts:
        for time, pairs in part.items():
            changes.setdefault(time, []).extend(pairs)
    return changes


# dump reader

def test_rates_and_duty_known_answer():
    # clk at 10 ns, cmp_r at 40 ns, cmp_i high from 20 to 70 ns and still
    changes = merged(clock("!", 10000), clock("#", 40000),
                     {20000: [('"', "0")], 70000: [('"', "1")]})
    trace = activity.read_vcd(vcd(changes), "ctrl_tb/dut", NAMES)
    assert (trace.start, trace.stop, trace.unit_s) == (1000, 101000, 1e-12)
    assert trace.seconds == pytest.approx(100e-9)
    assert trace.ports["clk"].transitions == 20
    assert trace.density("clk") == pytest.approx(2e8)
    assert trace.duty("clk") == pytest.approx(0.5)
    assert trace.ports["cmp_r"].rises == 3 and trace.ports["cmp_r"].falls == 2
    assert trace.density("cmp_r") == pytest.approx(5e7)
    assert trace.ports["cmp_i"].falls == 1 and trace.ports["cmp_i"].rises == 1
    assert trace.duty("cmp_i") == pytest.approx(0.5)
    rates = activity.clock_rates(trace)
    assert rates["clk"][0] == pytest.approx(1e8)
    assert rates["cmp_r"][0] == pytest.approx(2.5e7)


def test_duty_of_a_port_high_at_the_end():
    changes = {21000: [('"', "0")], 81000: [('"', "1")]}
    trace = activity.read_vcd(vcd(changes), "ctrl_tb/dut", ("cmp_i",))
    assert trace.duty("cmp_i") == pytest.approx(0.4)


def test_repeated_value_is_no_transition():
    changes = {11000: [("#", "1")], 21000: [("#", "1")], 31000: [("#", "0")]}
    trace = activity.read_vcd(vcd(changes), "ctrl_tb/dut", ("cmp_r",))
    assert trace.ports["cmp_r"].transitions == 2
    assert trace.duty("cmp_r") == pytest.approx(0.2)


def test_nanosecond_timescale():
    changes = clock("!", 10, start=0, stop=100)
    trace = activity.read_vcd(vcd(changes, start=0, stop=100, timescale="1 ns"), "ctrl_tb/dut",
                              ("clk",))
    assert trace.density("clk") == pytest.approx(2e8)


def test_escaped_name():
    trace = activity.read_vcd(vcd({51000: [("%", "1")]}), "ctrl_tb/dut", ("\\edges[0]",))
    assert trace.ports["\\edges[0]"].rises == 1


def test_other_scope_is_left_out():
    # the cell's own cmp_r shares no identifier with the port and never moves
    changes = clock("#", 40000)
    trace = activity.read_vcd(vcd(changes), "ctrl_tb/dut/_395_", ("cmp_r",))
    assert trace.ports["cmp_r"].transitions == 0


def test_missing_variable_fails():
    with pytest.raises(activity.ActivityError, match="no park_i"):
        activity.read_vcd(vcd({}), "ctrl_tb/dut", ("clk", "park_i"))


def test_wrong_scope_fails():
    with pytest.raises(activity.ActivityError, match="no clk"):
        activity.read_vcd(vcd({}), "tb/dut", ("clk",))


def test_bus_fails():
    with pytest.raises(activity.ActivityError, match="single bit"):
        activity.read_vcd(vcd({}), "ctrl_tb/dut", ("code",))


def test_unknown_value_fails():
    with pytest.raises(activity.ActivityError, match="cmp_i is x"):
        activity.read_vcd(vcd({5000: [('"', "x")]}), "ctrl_tb/dut", NAMES)


def test_dumpoff_fails():
    text = vcd({5000: [("!", "1")]}).replace("#5000\n", "#5000\n$dumpoff\n")
    with pytest.raises(activity.ActivityError, match="dumpoff"):
        activity.read_vcd(text, "ctrl_tb/dut", NAMES)


@pytest.mark.parametrize("old, new, message", [
    ("#5000\n", "#5x00\n", "time stamp"),
    ("#5000\n", "#500\n#400\n", "runs back"),
    ("\t1ps\n", "\t1 s\n", "timescale"),
    ("$enddefinitions $end\n", "", "in the header"),
    ("$var wire 1 # cmp_r $end", "$var wire 1 # cmp_r", "cannot read the variable"),
    ("$scope module ctrl_tb $end", "$scope ctrl_tb $end", "cannot read the scope"),
    ("1!\n", "?!\n", "cannot read"),
])
def test_garbled_dump_fails(old, new, message):
    text = vcd({5000: [("!", "1")]})
    assert old in text
    with pytest.raises(activity.ActivityError, match=message):
        activity.read_vcd(text.replace(old, new, 1), "ctrl_tb/dut", NAMES)


def test_truncated_dump_fails():
    text = vcd({})
    with pytest.raises(activity.ActivityError, match="not closed"):
        activity.read_vcd(text[:text.index("$end")], "ctrl_tb/dut", NAMES)
    with pytest.raises(activity.ActivityError, match="no time"):
        activity.read_vcd(text[:text.index("#1000")], "ctrl_tb/dut", NAMES)
    with pytest.raises(activity.ActivityError, match="spans no time"):
        activity.read_vcd(text[:text.index("#101000")], "ctrl_tb/dut", NAMES)


def test_still_clock_fails():
    trace = activity.read_vcd(vcd(clock("!", 10000)), "ctrl_tb/dut", NAMES)
    with pytest.raises(activity.ActivityError, match="cmp_i"):
        activity.clock_rates(trace)


# drive

def test_loop_periods_follow_the_rates():
    timing = activity.loop_timing({"cmp_i": 25e3, "cmp_r": 50e3})
    assert timing.reference.period_s == pytest.approx(20e-6)
    assert timing.input.period_s == pytest.approx(40e-6)
    # the output keeps the duty cycle of the model's loop at 32 nA
    model = stimulus.model_timing("tt", 32e-9)
    assert timing.input.high_s / 40e-6 == pytest.approx(model.input.high_s / model.input.period_s)


@pytest.mark.parametrize("rates", [{"cmp_i": 0.0, "cmp_r": 28e3}, {"cmp_r": 28e3}])
def test_missing_or_zero_rate_fails(rates):
    with pytest.raises(activity.ActivityError, match="cmp_i"):
        activity.loop_timing(rates)


def test_plan_ends_after_the_last_store():
    drive = activity.plan({"cmp_i": 26.98e3, "cmp_r": 27.85e3}, conversions=3)
    case = drive.case
    assert len(case.words) == 2
    run = case.simulate()
    assert len(run.releases_s) == 3
    assert drive.start_ps == stimulus.picoseconds(run.releases_s[0] - activity.LEAD_S)
    assert drive.stop_ps == stimulus.picoseconds(case.stop_s)
    assert stimulus.picoseconds(case.timing.reference.period_s) == round(1e12 / 27.85e3)
    assert all(word.code in (30, 31) and not word.ovf for word in case.words)
