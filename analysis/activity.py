"""Switching activity of the routed control from a gate-level run of whole conversions."""

import os
import re
from dataclasses import dataclass, field, replace

from analysis import logic_bench, sta
from model import stimulus
from model.timing import ConverterTiming

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tb", "ctrl_tb.sv")
DUMP = os.path.join(ROOT, "tb", "ctrl_dump.sv")
SCOPE = "ctrl_tb/dut"
COMMAND = "python3 -m analysis.power_bench"

CORNER = "tt"
IIN = 32e-9
CONVERSIONS = 4
CLOCKS = ("cmp_i", "cmp_r", "clk")
PORTS = (*CLOCKS, "en", "rst_n", "park_i")

# The dump opens just ahead of the reference edge of the first release and closes once the
# flip-flops of the last store have settled.
LEAD_S = 1e-9
SETTLE_S = 10e-9

TIME_UNITS_S = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}


class ActivityError(Exception):
    pass


# drive

def loop_timing(rates):
    """The logic bench's loop timing at 32 nA and typical, each period set by its measured rate."""
    for name in ("cmp_i", "cmp_r"):
        if not rates.get(name, 0) > 0:
            raise ActivityError(f"rate of {name} is {rates.get(name)}, not positive")
    timing = stimulus.model_timing(CORNER, IIN)
    if timing.input is None:
        raise ActivityError(f"no input loop at {IIN * 1e9:g} nA")
    return ConverterTiming(scaled(timing.reference, rates["cmp_r"]),
                           scaled(timing.input, rates["cmp_i"]))


def scaled(loop, rate):
    factor = 1 / (rate * loop.period_s)
    return replace(loop, period_s=loop.period_s * factor, high_s=loop.high_s * factor,
                   first_period_s=loop.first_period_s * factor)


@dataclass
class Plan:
    case: stimulus.Case
    start_ps: int
    stop_ps: int


def plan(rates, conversions=CONVERSIONS):
    """A case of back-to-back conversions after reset, ending just after its last store."""
    if conversions < 2:
        raise ActivityError("at least two conversions are needed")
    timing = loop_timing(rates)
    name = "activity_32n"

    def build(seed):
        case = stimulus.start(name, timing, seed)
        long = stimulus.horizon(case, conversions + 1)
        case.reference_offsets = stimulus.offsets(case.timing.reference, long, seed)
        case.input_offsets = stimulus.offsets(case.timing.input, long, seed + 1)
        run = case.simulate(long)
        if len(run.words) < conversions:
            raise ActivityError(f"{len(run.words)} words in {long} s, {conversions} needed")

        # The run stops right after the last store, whose word becomes valid later, so the
        # testbench checks the words before it.
        case.stop_s = stimulus.on_grid(run.words[conversions - 1].stored_s + SETTLE_S)
        run = case.simulate()
        case.words = run.words
        case.reference_offsets = case.reference_offsets[:run.reference_edges + 2]
        case.input_offsets = case.input_offsets[:run.input_edges + 2]
        return (case, run) if stimulus.hazard_free(run, ("window_end",)) else (None, run)

    case = stimulus.settled(name, build)
    case.about = (f"{CORNER}, {IIN * 1e9:g} nA, loop periods at the measured comparator rates, "
                  f"{conversions} conversions with en high")
    run = case.simulate()
    if len(case.words) != conversions - 1 or not run.releases_s:
        raise ActivityError(f"the case holds {len(case.words)} words, {conversions - 1} expected")
    start_ps = stimulus.picoseconds(run.releases_s[0] - LEAD_S)
    return Plan(case, start_ps, stimulus.picoseconds(case.stop_s))


# value change dump

@dataclass
class Port:
    rises: int = 0
    falls: int = 0
    high: int = 0
    value: str = ""
    since: int = 0

    @property
    def transitions(self):
        return self.rises + self.falls


@dataclass
class Trace:
    start: int
    stop: int
    unit_s: float
    ports: dict = field(default_factory=dict)

    @property
    def seconds(self):
        return (self.stop - self.start) * self.unit_s

    def density(self, name):
        """Transitions a second, as OpenSTA's read_vcd counts them."""
        return self.ports[name].transitions / self.seconds

    def duty(self, name):
        return self.ports[name].high / (self.stop - self.start)


def timescale(tokens):
    text = "".join(tokens)
    match = re.fullmatch(r"(1|10|100)(fs|ps|ns)", text)
    if not match:
        raise ActivityError(f"VCD: cannot read the timescale '{' '.join(tokens)}'")
    return int(match.group(1)) * TIME_UNITS_S[match.group(2)]


def statement(tokens, index):
    """Tokens up to the next $end, and the index after it."""
    try:
        end = tokens.index("$end", index)
    except ValueError:
        raise ActivityError(f"VCD: {tokens[index - 1]} is not closed") from None
    return tokens[index:end], end + 1


def read_vcd(text, scope, names):
    """Transitions and high time of single-bit variables of one scope.

    Like OpenSTA's read_vcd, the span runs from the first time stamp to the last, and the
    initial value is no transition. An unknown value on one of these variables fails.
    """
    tokens = text.split()
    wanted = set(names)
    unit = None
    path = []
    ids = {}
    index = 0
    while True:
        if index >= len(tokens):
            raise ActivityError("VCD: no $enddefinitions")
        token = tokens[index]
        index += 1
        if token == "$enddefinitions":
            _, index = statement(tokens, index)
            break
        if not token.startswith("$"):
            raise ActivityError(f"VCD: unexpected '{token}' in the header")
        body, index = statement(tokens, index)
        if token == "$timescale":
            unit = timescale(body)
        elif token == "$scope":
            if len(body) != 2:
                raise ActivityError(f"VCD: cannot read the scope '{' '.join(body)}'")
            path.append(body[1])
        elif token == "$upscope":
            if not path:
                raise ActivityError("VCD: $upscope at the top")
            path.pop()
        elif token == "$var":
            if len(body) not in (4, 5):
                raise ActivityError(f"VCD: cannot read the variable '{' '.join(body)}'")
            name = body[3]
            if "/".join(path) != scope or name not in wanted:
                continue
            if body[1] != "1" or len(body) == 5:
                raise ActivityError(f"VCD: {name} is not a single bit")
            if any(name in found for found in ids.values()):
                raise ActivityError(f"VCD: {name} is declared twice in {scope}")
            ids.setdefault(body[2], []).append(name)
    if unit is None:
        raise ActivityError("VCD: no timescale")
    missing = sorted(wanted - {name for found in ids.values() for name in found})
    if missing:
        raise ActivityError(f"VCD: no {', '.join(missing)} in scope {scope}")

    ports = {name: Port() for found in ids.values() for name in found}
    start = time = None
    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token.startswith("#"):
            if not re.fullmatch(r"#\d+", token):
                raise ActivityError(f"VCD: cannot read the time stamp '{token}'")
            stamp = int(token[1:])
            if time is not None and stamp < time:
                raise ActivityError(f"VCD: time runs back from {time} to {stamp}")
            time = stamp
            start = stamp if start is None else start
        elif token in ("$dumpvars", "$dumpall", "$end"):
            continue
        elif token in ("$dumpoff", "$dumpon"):
            raise ActivityError(f"VCD: {token} leaves the ports unknown for a while")
        elif token == "$comment":
            _, index = statement(tokens, index)
        elif token[0] in "bBrR":
            index += 1
        elif token[0] in "01xXzZ" and len(token) > 1:
            if time is None:
                raise ActivityError("VCD: a value before the first time stamp")
            for name in ids.get(token[1:], ()):
                change(ports[name], name, token[0], time)
        else:
            raise ActivityError(f"VCD: cannot read '{token}'")
    if start is None or time <= start:
        raise ActivityError("VCD: the dump spans no time")
    for name, port in ports.items():
        if not port.value:
            raise ActivityError(f"VCD: {name} has no value")
        if port.value == "1":
            port.high += time - port.since
    return Trace(start, time, unit, ports)


def change(port, name, value, time):
    if value not in "01":
        raise ActivityError(f"VCD: {name} is {value} at {time}")
    if port.value == "1":
        port.high += time - port.since
    if port.value and value != port.value:
        if value == "1":
            port.rises += 1
        else:
            port.falls += 1
    port.value = value
    port.since = time


# run

@dataclass
class Dump:
    path: str
    scope: str
    trace: Trace
    clocks: dict
    words: int
    seconds: float


def clock_rates(trace):
    """Frequency and duty of each clock port over the dump, for OpenSTA's clocks."""
    rates = {}
    for name in CLOCKS:
        if trace.ports[name].transitions < 2:
            raise ActivityError(f"{name} barely moves in the dump")
        rates[name] = (trace.density(name) / 2, trace.duty(name))
    return rates


def simulate(rates, folder, conversions=CONVERSIONS):
    """Runs the routed netlist through whole conversions and returns its dump."""
    work = os.path.join(os.path.abspath(folder), "activity")
    os.makedirs(work, exist_ok=True)
    drive = plan(rates, conversions)
    case = os.path.join(work, "activity.case")
    stimulus.write_case(case, drive.case, COMMAND)

    # routed netlist, its cell delays and the cell models Icarus can read
    netlist = sta.routed("6_final.v")
    cells = os.path.join(work, "sg13g2_stdcell_icarus.v")
    sdf = os.path.join(work, "ctrl_routed.sdf")
    try:
        logic_bench.icarus_cells(os.path.join(logic_bench.CELL_MODELS, "sg13g2_stdcell.v"), cells)
        logic_bench.write_sdf(netlist, sta.LIBERTY["typical"], sdf)
    except (logic_bench.BenchError, OSError) as error:
        raise ActivityError(f"cell models or delays: {error}") from error

    # the bench judges each step of the input counter on the routed netlist too, whose
    # counter bits are nets with escaped names
    try:
        with open(netlist) as handle:
            counter = logic_bench.counter_define(logic_bench.counter_flops(handle.read()))
    except (logic_bench.BenchError, OSError) as error:
        raise ActivityError(f"routed netlist: {error}") from error

    iverilog = logic_bench.tool("iverilog")
    program = os.path.join(work, "activity.vvp")
    log = os.path.join(work, "compile.log")
    done = logic_bench.execute([iverilog, "-g2012", "-gspecify", "-DGATE", counter, "-o",
                                program, BENCH, DUMP, netlist, cells,
                                os.path.join(logic_bench.CELL_MODELS, "sg13g2_udp.v")], log)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b|sorry", line, re.I)]
    if done.returncode != 0 or errors or not os.path.exists(program):
        raise ActivityError(f"routed netlist does not compile (log {log})")

    vcd = os.path.join(work, "ctrl.vcd")
    if os.path.exists(vcd):
        os.remove(vcd)
    log = os.path.join(work, "activity.log")
    done = logic_bench.execute([logic_bench.tool("vvp"), "-n", program, f"+case={case}",
                                f"+sdf={sdf}", f"+vcd={vcd}", f"+dump_start={drive.start_ps}"], log)
    text = done.stdout + done.stderr
    trouble = [line for line in text.splitlines() if re.search(r"SDF ERROR|VPI error", line)]
    if trouble:
        raise ActivityError(f"{trouble[0]} (log {log})")
    try:
        found = logic_bench.figures(done.stdout, logic_bench.CASE_FIGURES)
        logic_bench.outcome(done, found["failures"])
    except logic_bench.BenchError as error:
        raise ActivityError(f"gate-level run: {error} (log {log})") from error
    if found["failures"] or found["words"] != len(drive.case.words):
        raise ActivityError(f"gate-level run: {found['words']} of {len(drive.case.words)} words, "
                            f"{found['failures']} failed checks (log {log})")

    try:
        with open(vcd) as handle:
            trace = read_vcd(handle.read(), SCOPE, PORTS)
    except OSError as error:
        raise ActivityError(f"cannot read {vcd}: {error.strerror}") from error
    if (trace.start, trace.stop) != (drive.start_ps, drive.stop_ps) or trace.unit_s != 1e-12:
        raise ActivityError(f"the dump spans {trace.start} to {trace.stop} in steps of "
                            f"{trace.unit_s} s, {drive.start_ps} to {drive.stop_ps} ps planned")
    releases = trace.ports["park_i"].falls
    if releases != conversions:
        raise ActivityError(f"{releases} releases of park_i in the dump, {conversions} expected")
    return Dump(vcd, SCOPE, trace, clock_rates(trace), found["words"], trace.seconds)
