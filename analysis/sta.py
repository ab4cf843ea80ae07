"""OpenSTA runs on the routed control: timing at the slow and fast corners, power at typical."""

import fcntl
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "build", "flow")
FLOW_RESULTS = os.path.join(FLOW_DIR, "results", "ihp-sg13g2", "ctrl", "base")
FLOW_LOGS = os.path.join(FLOW_DIR, "logs", "ihp-sg13g2", "ctrl", "base")
SDC = os.path.join(ROOT, "flow", "ctrl.sdc")
TIMING_SCRIPT = os.path.join(ROOT, "flow", "timing.tcl")
POWER_SCRIPT = os.path.join(ROOT, "flow", "power.tcl")

LIBERTY_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "lib")
LIBERTY = {
    "slow": os.path.join(LIBERTY_DIR, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": os.path.join(LIBERTY_DIR, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    "typical": os.path.join(LIBERTY_DIR, "sg13g2_stdcell_typ_1p20V_25C.lib"),
}

SCENES = ("slow", "fast")
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
CLOCKS = ("cmp_i", "cmp_r", "clk")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# CTS leaves its dummy loads with unconnected outputs, which no SPEF net can annotate.
DUMMY_LOAD = re.compile(r"clkload\d+/\w+")

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"(?P<endpoint>\S.*?)\s+(?P<required>{NUMBER})\s+(?P<arrival>{NUMBER})\s+"
                 rf"(?P<slack>{NUMBER})\s+\((?P<state>MET|VIOLATED)\)")
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S+)")
MARKER = re.compile(r"checks (\S+) (\S+)")
COLUMNS = re.compile(r"Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack")


class StaError(Exception):
    pass


@dataclass
class Endpoint:
    scene: str
    check: str
    group: str
    name: str
    slack_ns: float


# flow result

def build_flow():
    """Makes the flow result current, one make at a time."""
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "flow.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done = subprocess.run(["make", "-s", "flow"], cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise StaError(f"cannot run make: {error.strerror}") from error
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise StaError(f"make flow failed:\n{tail}")


def routed(name):
    path = os.path.join(FLOW_RESULTS, name)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise StaError(f"routed result {path} is missing or empty")
    return path


def run(script, variables, log):
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta not found on PATH")
    for name, path in variables.items():
        if name.startswith(("LIBERTY_", "FLOW_", "ACTIVITY_VCD")) and not os.path.isfile(path):
            raise StaError(f"{name}: no file {path}")
    env = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", script], capture_output=True,
                          text=True, env=env, cwd=os.path.dirname(log) or ".")
    with open(log, "w") as handle:
        handle.write(done.stdout)
        handle.write(done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise StaError(f"sta {os.path.basename(script)} failed (log {log}):\n{tail}")
    return done.stdout


# report readers

def unit_scale(text, quantity, table):
    match = re.search(rf"^\s*{quantity}\s+(\d*\.?\d*)\s*([a-zA-Z]+)\s*$", text, re.M)
    if not match:
        raise StaError(f"no {quantity} unit in the sta output")
    scale = float(match.group(1)) if match.group(1) else 1.0
    if match.group(2) not in table:
        raise StaError(f"unknown {quantity} unit {match.group(2)}")
    return scale * table[match.group(2)]


def check_annotation(text):
    """Fails unless every driver but the dummy loads of CTS has its SPEF parasitics."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line.strip())
        if match:
            pins = []
            for following in lines[index + 1:]:
                if not following.startswith(" ") or not following.strip():
                    break
                pins.append(following.strip())
            if len(pins) != int(match.group(1)):
                raise StaError(f"annotation report lists {len(pins)} pins, says {match.group(1)}")
            found["partial" if match.group(2) else "none"] = pins
    if set(found) != {"none", "partial"}:
        raise StaError("no parasitic annotation report in the sta output")
    if found["partial"]:
        raise StaError(f"partially annotated drivers: {', '.join(found['partial'][:5])}")
    missing = [pin for pin in found["none"] if not DUMMY_LOAD.fullmatch(pin)]
    if missing:
        raise StaError(f"{len(missing)} drivers have no parasitics, e.g. {', '.join(missing[:5])}")
    return len(found["none"])


def parse_checks(text):
    """Endpoints of every checks section, in ns."""
    scale = unit_scale(text, "time", TIME_UNITS_NS)
    sections = {}
    current = None
    group = None
    closed = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped == "checks done":
            closed = True
            current = None
            continue
        marker = MARKER.fullmatch(stripped)
        if marker:
            scene, check = marker.groups()
            if scene not in SCENES or check not in CHECKS or (scene, check) in sections:
                raise StaError(f"unexpected section '{stripped}'")
            current = (scene, check)
            sections[current] = []
            group = None
            continue
        if current is None or not stripped or set(stripped) == {"-"}:
            continue
        header = GROUP.fullmatch(stripped)
        if header:
            if header.group(1) != CHECKS[current[1]]:
                raise StaError(f"'{stripped}' in the {current[1]} section")
            group = header.group(2)
            continue
        if stripped == "No paths found." or COLUMNS.fullmatch(stripped):
            continue
        row = ROW.fullmatch(stripped)
        if not row or group is None:
            raise StaError(f"unparsed line in the {current[0]} {current[1]} section: '{stripped}'")
        slack = float(row.group("slack")) * scale
        if (slack < 0) != (row.group("state") == "VIOLATED"):
            raise StaError(f"slack and state disagree in '{stripped}'")
        sections[current].append(Endpoint(current[0], current[1], group, row.group("endpoint"),
                                          slack))
    if not closed:
        raise StaError("sta output ends before its checks are done")
    for scene in SCENES:
        for check in CHECKS:
            if (scene, check) not in sections:
                raise StaError(f"no {check} section for the {scene} corner")
            groups = {endpoint.group for endpoint in sections[(scene, check)]}
            absent = [clock for clock in CLOCKS if clock not in groups]
            if absent:
                raise StaError(f"no timed {check} endpoint of {', '.join(absent)} "
                               f"at the {scene} corner")
    return sections


def worst(sections, check):
    endpoints = [endpoint for (_, kind), found in sections.items() if kind == check
                 for endpoint in found]
    if not endpoints:
        raise StaError(f"no {check} endpoints")
    return min(endpoints, key=lambda endpoint: endpoint.slack_ns)


def parse_power(text):
    """Total power of report_power, which prints watts whatever the library's unit, in uW."""
    if not re.search(r"Power \(Watts\)", text):
        raise StaError("no power report in the sta output")
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in (*POWER_GROUPS, "Total") and len(fields) in (5, 6):
            try:
                values = [float(value) for value in fields[1:5]]
            except ValueError:
                continue
            if fields[0] in rows:
                raise StaError(f"power group {fields[0]} is reported twice")
            rows[fields[0]] = values
    missing = [name for name in (*POWER_GROUPS, "Total") if name not in rows]
    if missing:
        raise StaError(f"power report lacks {', '.join(missing)}")
    internal, switching, leakage, total = rows["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-30):
        raise StaError("power total is not the sum of its parts")
    groups = sum(rows[name][3] for name in POWER_GROUPS)
    if abs(groups - total) > 1e-3 * max(abs(total), 1e-30):
        raise StaError("power total is not the sum of its groups")
    if total <= 0:
        raise StaError("power total is not positive")
    return {
        "logic_uw": total * 1e6,
        "logic_leak_uw": leakage * 1e6,
        "logic_internal_uw": internal * 1e6,
        "logic_switching_uw": switching * 1e6,
        "logic_dynamic_uw": (internal + switching) * 1e6,
        "logic_clock_uw": rows["Clock"][3] * 1e6,
    }


def check_activity(text):
    """Pins annotated from the VCD; fails unless every pin of the netlist is among them.

    en and rst_n are static, so a pin left to OpenSTA's propagation gets next to no
    activity and would lower the figure without a warning.
    """
    read = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.M)
    if len(read) != 1:
        raise StaError("no VCD annotation count in the sta output")
    lines = text.splitlines()
    counts = {}
    unannotated = None
    for index, line in enumerate(lines):
        match = re.fullmatch(r"(vcd|saif|input|unannotated)\s+(\d+)", line.strip())
        if match:
            if match.group(1) in counts:
                raise StaError(f"activity annotation reports {match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
        elif line.strip() == "Unannotated pins:":
            unannotated = []
            for following in lines[index + 1:]:
                if not following.startswith(" ") or not following.strip():
                    break
                unannotated.append(following.strip())
    if "unannotated" not in counts or unannotated is None:
        raise StaError("no activity annotation report in the sta output")
    if len(unannotated) != counts["unannotated"]:
        raise StaError(f"activity annotation lists {len(unannotated)} pins, "
                       f"says {counts['unannotated']}")
    annotated = counts.get("vcd", 0)
    if annotated == 0 or annotated != int(read[0]):
        raise StaError(f"{annotated} pins annotated from the VCD, the reader says {read[0]}")
    if set(counts) != {"vcd", "unannotated"}:
        others = ", ".join(sorted(set(counts) - {"vcd", "unannotated"}))
        raise StaError(f"pins annotated from {others} besides the VCD")
    if unannotated:
        raise StaError(f"{len(unannotated)} of {annotated + len(unannotated)} pins have no "
                       f"simulated activity, e.g. {', '.join(unannotated[:5])}")
    return annotated


def parse_registers(text):
    counts = dict(re.findall(r"^registers (\S+) (\d+)$", text, re.M))
    if set(counts) != {*CLOCKS, "all"}:
        raise StaError("register counts of the power run are missing")
    counts = {name: int(value) for name, value in counts.items()}
    if any(counts[clock] == 0 for clock in CLOCKS):
        raise StaError("a clock domain of the power run has no register")
    if sum(counts[clock] for clock in CLOCKS) != counts["all"]:
        raise StaError("some registers belong to no clock of the power run")
    return counts


# runs

def timing(folder):
    os.makedirs(folder, exist_ok=True)
    text = run(TIMING_SCRIPT, {
        "LIBERTY_SLOW": LIBERTY["slow"], "LIBERTY_FAST": LIBERTY["fast"],
        "FLOW_NETLIST": routed("6_final.v"), "FLOW_SPEF": routed("6_final.spef"), "FLOW_SDC": SDC,
    }, os.path.join(folder, "timing.log"))
    check_annotation(text)
    sections = parse_checks(text)
    return sections, worst(sections, "setup"), worst(sections, "hold")


def power(vcd, scope, clocks, folder):
    """Power at typical with the activity of a VCD of the routed netlist.

    clocks gives each clock's frequency in Hz and duty as the VCD shows them.
    """
    if set(clocks) != set(CLOCKS):
        raise StaError(f"power needs the rates of {', '.join(CLOCKS)}")
    for clock, (frequency, duty) in clocks.items():
        if not frequency > 0:
            raise StaError(f"rate of {clock} is {frequency}, not positive")
        if not 0 < duty < 1:
            raise StaError(f"duty of {clock} is {duty}, not between 0 and 1")

    variables = {
        "LIBERTY_TYPICAL": LIBERTY["typical"], "FLOW_NETLIST": routed("6_final.v"),
        "FLOW_SPEF": routed("6_final.spef"), "ACTIVITY_VCD": os.path.abspath(vcd),
        "ACTIVITY_SCOPE": scope,
    }
    for clock, (frequency, duty) in clocks.items():
        variables[f"F_{clock.upper()}"] = repr(float(frequency))
        variables[f"DUTY_{clock.upper()}"] = repr(float(duty))
    os.makedirs(folder, exist_ok=True)
    text = run(POWER_SCRIPT, variables, os.path.join(folder, "power.log"))
    check_annotation(text)
    annotated = check_activity(text)
    registers = parse_registers(text)
    figures = parse_power(text)
    figures["flops"] = registers["all"]
    figures["annotated_pins"] = annotated
    return figures
