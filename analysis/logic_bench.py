import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from model import control, stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "rtl", "ctrl.sv")
BENCH = os.path.join(ROOT, "tb", "ctrl_tb.sv")
RESET_BENCH = os.path.join(ROOT, "tb", "ctrl_reset_tb.sv")
BUILD = os.path.join(ROOT, "build", "logic")
NETLIST = os.path.join(BUILD, "ctrl_gate.v")
SDF = os.path.join(BUILD, "ctrl_gate.sdf")
ICARUS_CELLS = os.path.join(BUILD, "sg13g2_stdcell_icarus.v")
CELL_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "verilog")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
TOP = "ctrl"

CASE_FIGURES = ("words", "expected_words", "lower_words", "wrong_words", "valid_shift_ps",
                "releases", "release_delay_ps", "near_edges", "closest_lead_ps", "counter_edges",
                "counter_misses", "failures")

# lead of a near case's edge at the control's pins, ps
NEAR_LEAD = (50, 150)

# The input edge counter: its flip-flop outputs by name, its width and its clock
COUNTER = "edges"
COUNTER_BITS = 8
COUNTER_CLOCK = "cmp_i"

# The counter step cases put the last input edge of a window this far below the counter's
# least clock to output delay, and above its largest, in these steps, ps. The cell models
# keep delays to 10 ps.
SWEEP_MARGIN = 10
SWEEP_STEP = 5

# Release of park_i after its reference edge in the mapped netlist, ps. The model
# leaves it out, and its 2 ns guard must cover it and the counter's clock to output.
RELEASE_DELAY = (1, 1000)


class BenchError(Exception):
    pass


def synthesize(source, liberty, netlist):
    yosys = tool("yosys")
    os.makedirs(os.path.dirname(netlist), exist_ok=True)
    log = os.path.splitext(netlist)[0] + ".log"
    script = "; ".join([
        f"read_slang {source} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    if os.path.exists(netlist):
        os.remove(netlist)
    done = subprocess.run([yosys, "-q", "-l", log, "-p", script], capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(netlist):
        tail = "\n".join((done.stderr or done.stdout).strip().splitlines()[-5:])
        raise BenchError(f"synthesis failed (log {log}):\n{tail}")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def execute(command, log, cwd=ROOT):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done


def figures(text, names):
    """Integer figures printed as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"cannot read {name} = {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def outcome(done, figure):
    """A run counts only if it printed its figures and exited as they say."""
    if done.returncode not in (0, 1) or (done.returncode == 1) != (figure > 0):
        raise BenchError(f"exit status {done.returncode} with {figure} failed checks")


# The kit's models give edge-sensitive paths under ifnone, which IEEE 1800 section
# 30.4.4.4 does not allow and Icarus rejects, so they are left out of the build copy.
# The conditional paths that the SDF annotates are kept.
def drop_ifnone_edges(text):
    cleaned, removed = re.subn(r"\n\s*ifnone\s*\n\s*\((?:posedge|negedge)[^;]*;", "", text)
    if removed == 0 or "ifnone" in cleaned:
        raise BenchError("cell models: the ifnone edge paths are not as expected")
    return cleaned


def icarus_cells(source, target):
    with open(source) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(drop_ifnone_edges(text))


def write_sdf(netlist, liberty, sdf):
    script = os.path.splitext(sdf)[0] + ".tcl"
    raw = sdf + ".raw"
    with open(script, "w") as handle:
        handle.write("\n".join([
            f"read_liberty {liberty}",
            f"read_verilog {netlist}",
            f"link_design {TOP}",
            "set_input_transition 0.1 [all_inputs]",
            "set_load 0.005 [all_outputs]",
            f"write_sdf -include_typ -no_timestamp -no_version {raw}",
            "exit",
        ]) + "\n")
    if os.path.exists(raw):
        os.remove(raw)
    done = execute([tool("sta"), "-no_init", "-exit", script], os.path.splitext(sdf)[0] + ".log")
    if done.returncode != 0 or not os.path.exists(raw):
        raise BenchError(f"sta could not write the SDF (log {os.path.splitext(sdf)[0]}.log)")
    with open(raw) as handle:
        text = handle.read()
    with open(sdf, "w") as handle:
        handle.write(clean_sdf(text))


def clean_sdf(text):
    """OpenSTA's SDF in the form that Icarus annotates."""

    # The netlist has no wires of its own, so its interconnect entries are all zero;
    # Icarus takes them only with -ginterconnect and they are dropped.
    begin = text.find('(CELLTYPE "ctrl")')
    begin = text.rfind("(CELL", 0, begin) if begin >= 0 else -1
    if begin < 0:
        raise BenchError("SDF: no top-level cell")
    depth = 0
    for end in range(begin, len(text)):
        depth += {"(": 1, ")": -1}.get(text[end], 0)
        if depth == 0:
            break
    if depth != 0:
        raise BenchError("SDF: top-level cell is not closed")
    top = text[begin:end + 1]
    delays = re.findall(r"\(INTERCONNECT \S+ \S+ \(([-\d.:]*)\)", top)
    if not delays or len(delays) != top.count("(INTERCONNECT") or "IOPATH" in top or any(
            float(value) != 0 for delay in delays for value in delay.split(":") if value):
        raise BenchError("SDF: the top level holds more than zero interconnect delays")
    text = text[:begin] + text[end + 1:]

    # header triplets without a typical value
    text = re.sub(r"\((VOLTAGE|TEMPERATURE) ([-\d.]+)::([-\d.]+)\)", r"(\1 \2:\2:\3)", text)
    text = re.sub(r"\n\s*\(PROCESS [^\n]*\)", "", text)
    if "IOPATH" not in text:
        raise BenchError("SDF: no cell delays")
    return text


def instances(text):
    """Cell instances of a mapped netlist: (cell, name, {pin: net})."""
    found = []
    for match in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.M | re.S):
        cell, name, body = match.groups()
        if cell in ("module", "wire", "input", "output", "inout", "assign", "reg"):
            continue
        pins = re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body)
        if pins:
            found.append((cell, name, dict(pins)))
    return found


def counter_flops(text, net=COUNTER, bits=COUNTER_BITS, clock=COUNTER_CLOCK):
    """The flip-flops whose outputs are the bits of the input edge counter, LSB first, as
    (instance, output net).

    The outputs are found by name: bits of the vector edges after synthesis, or nets with
    escaped names (\\edges[3]) after place and route. Each bit must be driven by the Q of
    exactly one flip-flop clocked by the counter's clock (or a clock tree net of it), or the
    one-bit check of the counter could not run on this netlist, and the bench fails.
    """
    drivers = {}
    for cell, name, pins in instances(text):
        output = pins.get("Q", "")
        match = re.fullmatch(rf"(?:{net}|\\{net})\[(\d+)\]", output)
        if not match:
            continue
        bit = int(match.group(1))
        if bit >= bits:
            raise BenchError(f"mapped netlist: {name} drives {output}, the counter has "
                             f"{bits} bits")
        if bit in drivers:
            raise BenchError(f"mapped netlist: {output} driven by {drivers[bit][0]} and {name}")
        if not re.fullmatch(rf"{clock}|clknet_\w+_{clock}", pins.get("CLK", "")):
            raise BenchError(f"mapped netlist: {name} ({cell}) drives {output} but is not "
                             f"a flip-flop clocked by {clock}")
        drivers[bit] = (name, output)
    missing = [bit for bit in range(bits) if bit not in drivers]
    if missing:
        raise BenchError(f"mapped netlist: no flip-flop output named {net}"
                         f"[{', '.join(map(str, missing))}], so the input counter's one-bit "
                         "check cannot run on it")
    return [drivers[bit] for bit in range(bits)]


def counter_define(flops, scope="dut"):
    """The testbench's COUNTER macro: the counter's flip-flop outputs in the netlist, MSB
    first; an escaped name ends at a space."""
    nets = [f"{scope}.{output} " if output.startswith("\\") else f"{scope}.{output}"
            for _, output in reversed(flops)]
    return f"-DCOUNTER={{{','.join(nets)}}}"


TIMESCALES = {"1ns": 1000.0, "100ps": 100.0, "10ps": 10.0, "1ps": 1.0, "1.0ns": 1000.0}


def clock_to_output(text, names):
    """Typical clock to output delays, rise and fall, of the named flip-flops in an SDF, ps."""
    scale = re.search(r"\(TIMESCALE\s+(\S+?)\s*\)", text)
    if not scale or scale.group(1) not in TIMESCALES:
        raise BenchError("SDF: no timescale that the bench knows")
    unit = TIMESCALES[scale.group(1)]
    cells = {}
    for block in re.split(r"\(CELL\s", text)[1:]:
        name = re.search(r"\(INSTANCE\s+([^)\s]+)\s*\)", block)
        if name:
            cells.setdefault(name.group(1), []).append(block)
    delays = {}
    for name in names:
        paths = [path for block in cells.get(name, []) for path in re.findall(
            r"\(IOPATH\s+(?:\(posedge CLK\)|CLK)\s+Q\s+\(([^)]*)\)\s*\(([^)]*)\)\s*\)", block)]
        if len(paths) != 1:
            raise BenchError(f"SDF: {len(paths)} clock to output delays of {name}, one expected")
        values = []
        for triplet in paths[0]:
            parts = triplet.split(":")
            if len(parts) != 3 or not re.fullmatch(r"-?\d+(\.\d+)?", parts[1]):
                raise BenchError(f"SDF: cannot read the delay ({triplet}) of {name}")
            values.append(float(parts[1]) * unit)
        if min(values) <= 0:
            raise BenchError(f"SDF: clock to output delay of {name} is not positive")
        delays[name] = tuple(values)
    return delays


def sweep_leads(delays, margin=SWEEP_MARGIN, step=SWEEP_STEP):
    """Leads of the last input edge, ps, across the spread of the counter's clock to output
    delays and a margin either side."""
    values = [value for pair in delays.values() for value in pair]
    if not values:
        raise BenchError("no clock to output delays to sweep")
    low = math.floor((min(values) - margin) / step) * step
    high = math.ceil((max(values) + margin) / step) * step
    if low <= 0 or high >= stimulus.control.GUARD_S / stimulus.PICOSECOND:
        raise BenchError(f"counter step sweep {low} to {high} ps out of range")
    return list(range(low, high + 1, step))


def compile_benches(work, flops):
    iverilog = tool("iverilog")
    cells = [ICARUS_CELLS, os.path.join(CELL_MODELS, "sg13g2_udp.v")]
    builds = {
        "rtl": [iverilog, "-g2012", "-o", os.path.join(work, "rtl.vvp"), BENCH, SOURCE],
        "gate": [iverilog, "-g2012", "-gspecify", "-DGATE", counter_define(flops), "-o",
                 os.path.join(work, "gate.vvp"), BENCH, NETLIST, *cells],
        "reset": [iverilog, "-g2012", "-gspecify", "-DGATE", "-o",
                  os.path.join(work, "reset.vvp"), RESET_BENCH, NETLIST, *cells],
    }
    for name, command in builds.items():
        log = os.path.join(work, f"compile_{name}.log")
        done = execute(command, log)
        if done.returncode != 0 or not os.path.exists(command[command.index("-o") + 1]):
            raise BenchError(f"{name} bench does not compile (log {log})")
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if re.search(r"\berror\b|sorry", line, re.I)]
        if errors:
            raise BenchError(f"{name} bench: {errors[0]}")


def run_case(work, flavor, path):
    name = os.path.splitext(os.path.basename(path))[0]
    command = [tool("vvp"), "-n", os.path.join(work, f"{flavor}.vvp"), f"+case={path}"]
    if flavor == "gate":
        command.append(f"+sdf={SDF}")
    log = os.path.join(work, f"{flavor}_{name}.log")
    done = execute(command, log)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if re.search(r"SDF ERROR|VPI error", line)]
    if errors:
        raise BenchError(f"{flavor} {name}: {errors[0]} (log {log})")
    try:
        found = figures(done.stdout, CASE_FIGURES)
        outcome(done, found["failures"])
    except BenchError as error:
        raise BenchError(f"{flavor} {name}: {error} (log {log})") from error
    case = stimulus.read_case(path)
    expected = len(case.words)
    if found["expected_words"] != expected or found["words"] < expected:
        raise BenchError(f"{flavor} {name}: {found['words']} of {expected} words (log {log})")
    if case.loops["input"] is not None and found["counter_edges"] < 1:
        raise BenchError(f"{flavor} {name}: no input edge of the counter judged (log {log})")
    return flavor, name, found


def check_near(flavor, name, found, near):
    if flavor != "gate" or not near:
        return
    low, high = NEAR_LEAD
    if found["near_edges"] < 1 or not low <= found["closest_lead_ps"] <= high:
        raise BenchError(f"{flavor} {name}: closest input edge {found['closest_lead_ps']} ps "
                         f"ahead of a reference edge, {low} to {high} ps intended")


def check_lead(flavor, name, found, lead):
    """A counter step case must put its last input edges at the intended lead."""
    if found["near_edges"] < 1 or abs(found["closest_lead_ps"] - lead) > 1:
        raise BenchError(f"{flavor} {name}: closest input edge {found['closest_lead_ps']} ps "
                         f"ahead of a reference edge, {lead} ps intended")


def report(flavor, name, found):
    lead = f"{found['closest_lead_ps']} ps" if found["near_edges"] else "none"
    release = f"{found['release_delay_ps']} ps" if found["releases"] else "none"
    print(f"{flavor} {name}: {found['words']} of {found['expected_words']} words "
          f"({found['lower_words']} one count low, {found['wrong_words']} wrong), "
          f"{found['failures']} failed checks ({found['counter_misses']} of "
          f"{found['counter_edges']} counter steps not one bit), "
          f"valid within {found['valid_shift_ps'] / 1e6:.1f} us of the model, release of "
          f"park_i after cmp_r {release}, closest input edge ahead of cmp_r {lead}")


def total(results, figure, flavor=None, names=None):
    return sum(found[figure] for kind, name, found in results
               if flavor in (None, kind) and (names is None or name in names))


def summary(results, flops, delays, leads, steps):
    """The input counter's one-bit check and the counter step sweep, over all cases."""
    for flavor, netlist in (("rtl", "RTL"), ("gate", "mapped netlist")):
        print(f"input counter, {netlist}: {total(results, 'counter_misses', flavor)} of "
              f"{total(results, 'counter_edges', flavor)} cmp_i edges moved other than one bit")
    print(f"input counter flip-flops of the mapped netlist: {' '.join(name for name, _ in flops)} "
          f"({COUNTER}[0] to [{COUNTER_BITS - 1}])")
    words = total(results, "words", names=steps)
    lower = total(results, "lower_words", names=steps)
    wrong = total(results, "wrong_words", names=steps)
    values = [value for pair in delays.values() for value in pair]
    print(f"counter step sweep, mapped netlist: clock to output {min(values):g} to "
          f"{max(values):g} ps, last input edge {leads[0]} to {leads[-1]} ps ahead of the "
          f"window's last reference edge in {SWEEP_STEP} ps steps, on the counter's steps to "
          f"{', '.join(map(str, stimulus.STEP_ENDS))}: {words - lower - wrong} words exact, "
          f"{lower} one count low, {wrong} wrong, {total(results, 'failures', names=steps)} "
          "failed checks")


def bench(work, jobs):
    os.makedirs(work, exist_ok=True)
    os.makedirs(BUILD, exist_ok=True)
    cases = os.path.join(work, "cases")
    os.makedirs(cases, exist_ok=True)
    command = "python3 -m analysis.logic_bench"

    # cases from the model
    paths = {}
    near = {}
    for case in stimulus.standard_cases():
        path = os.path.join(cases, case.name + ".case")
        stimulus.write_case(path, case, command)
        paths[case.name] = path
        near[case.name] = case.near

    # mapped netlist, its delays and the cell models Icarus can read
    synthesize(SOURCE, LIBERTY, NETLIST)
    write_sdf(NETLIST, LIBERTY, SDF)
    with open(NETLIST) as handle:
        flops = counter_flops(handle.read())
    with open(SDF) as handle:
        delays = clock_to_output(handle.read(), [name for name, _ in flops])
    leads = sweep_leads(delays)
    icarus_cells(os.path.join(CELL_MODELS, "sg13g2_stdcell.v"), ICARUS_CELLS)
    compile_benches(work, flops)

    runs = [(flavor, path) for flavor in ("rtl", "gate") for path in paths.values()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda run: run_case(work, *run), runs))

    # the near-end case needs the release delay of the mapped netlist
    parked = [found for flavor, name, found in results if flavor == "gate" and near[name] == "park"]
    if len(parked) != 1:
        raise BenchError(f"{len(parked)} gate-level near-park cases, one expected")
    delay = parked[0]["release_delay_ps"]
    if not RELEASE_DELAY[0] <= delay <= RELEASE_DELAY[1]:
        raise BenchError(f"release of park_i {delay} ps after its reference edge")
    case = stimulus.near_end_case("tt_near_end", delay * stimulus.PICOSECOND)
    path = os.path.join(cases, case.name + ".case")
    stimulus.write_case(path, case, command)
    near[case.name] = case.near
    late = [("rtl", path), ("gate", path)]

    # the last input edge of each window swept across the counter's clock to output spread
    # on the mapped netlist, where the bits of a binary count would move at different times
    step_lead = {}
    for lead in leads:
        case = stimulus.counter_step_case(f"tt_step_{lead}ps", delay * stimulus.PICOSECOND,
                                          lead * stimulus.PICOSECOND)
        path = os.path.join(cases, case.name + ".case")
        stimulus.write_case(path, case, command)
        near[case.name] = ""
        step_lead[case.name] = lead
        late.append(("gate", path))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results += list(pool.map(lambda run: run_case(work, *run), late))

    failures = 0
    for flavor, name, found in results:
        report(flavor, name, found)
        check_near(flavor, name, found, near[name])
        if name in step_lead:
            check_lead(flavor, name, found, step_lead[name])
        failures += found["failures"]
    summary(results, flops, delays, leads, set(step_lead))

    # reset of the mapped netlist from unknown inputs
    log = os.path.join(work, "reset.log")
    done = execute([tool("vvp"), "-n", os.path.join(work, "reset.vvp"), f"+sdf={SDF}"], log)
    try:
        unknowns = figures(done.stdout, ("reset_unknowns",))["reset_unknowns"]
        outcome(done, unknowns)
    except BenchError as error:
        raise BenchError(f"reset test: {error} (log {log})") from error
    for line in done.stdout.splitlines():
        if "unknown" in line and " = " not in line:
            print(f"reset {line}")
    return failures, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking benches of the conversion "
                                     "control, RTL and mapped netlist, and its reset test.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR",
                                                        os.path.join(BUILD, "bench")))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        failures, unknowns = bench(os.path.abspath(args.out), max(1, args.jobs))
    except (BenchError, stimulus.CaseError, control.ControlError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF,
                                                 resource.RUSAGE_CHILDREN)]
    seconds = sum(use.ru_utime + use.ru_stime for use in usage)
    print(f"logic bench took {seconds:.1f} CPU seconds")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
