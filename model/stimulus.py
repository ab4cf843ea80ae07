import argparse
import functools
import json
import math
import os
import sys
import zlib
from dataclasses import dataclass, field, replace

import numpy as np

from model import control, converter
from model.timing import ConverterTiming, LoopTiming

FULL_SCALE_A = 32e-9
CLOCK_PERIOD_S = 1 / 32768
PICOSECOND = 1e-12
CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_INPUTS_A = (0.5e-9, 4e-9, 8e-9, 16e-9, 24e-9, 28e-9, 31.5e-9)

RANDOM_CASES = (("tt", 13e-9), ("ss_cold", 3e-9), ("ff_hot", 22e-9), ("tt", 0.3e-9),
                ("ss_cold", 31e-9), ("ff_hot", 60e-9))

# words a case runs for, and tries at a new phase when a case sits on a hazard
WORDS = 4
TRIES = 40

PARAMS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "results",
                      "model_params_{corner}.json")


class CaseError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def corner_blocks(corner):
    try:
        with open(PARAMS.format(corner=corner)) as file:
            return converter.Blocks(json.load(file))
    except (OSError, ValueError, converter.ParameterError) as error:
        raise CaseError(f"no model parameters for corner {corner}: {error}") from None


def model_timing(corner, iin):
    """Loop timing of the behavioural model at a corner, from its recorded block parameters.

    Above the block runs' top input the input loop is a stress at the ideal ratio,
    T_R * 32 nA / iin, which runs faster than the loop's own delays allow so that the edge
    counter wraps within a window. Zero input gives no input loop.
    """
    if iin < 0:
        raise CaseError(f"input current {iin} is negative")
    blocks = corner_blocks(corner)
    timing = converter.timing(blocks, iin)
    if iin <= blocks.threshold_iin[-1]:
        return timing
    period = FULL_SCALE_A / iin * timing.reference.period_s
    return ConverterTiming(timing.reference, LoopTiming(period, period / 2, period,
                                                        timing.input.jitter_s))


def picoseconds(value):
    return int(round(value / PICOSECOND))


def on_grid(value):
    return picoseconds(value) * PICOSECOND


def quantized(timing):
    def loop(timing):
        if timing is None:
            return None
        return LoopTiming(on_grid(timing.period_s), on_grid(timing.high_s),
                          on_grid(timing.first_period_s), timing.jitter_s)
    return ConverterTiming(loop(timing.reference), loop(timing.input))


@dataclass
class Case:
    name: str
    timing: ConverterTiming
    reference_phase_s: float
    input_phase_s: float
    clock_phase_s: float
    schedule: list = field(default_factory=list)
    stop_s: float = 0.0
    reference_offsets: list = field(default_factory=list)
    input_offsets: list = field(default_factory=list)
    release_delay_s: float = 0.0
    tolerance_s: float = 0.0
    words: list = field(default_factory=list)
    near: str = ""
    about: str = ""

    def simulate(self, stop_s=None):
        return control.simulate(
            self.timing, self.reference_phase_s, on_grid(CLOCK_PERIOD_S), self.schedule,
            self.stop_s if stop_s is None else stop_s, input_phase_s=self.input_phase_s,
            clock_phase_s=self.clock_phase_s, reference_offsets=self.reference_offsets,
            input_offsets=self.input_offsets, release_delay_s=self.release_delay_s)


def clock_gap(case, edge):
    """A time half a clock period after the given clock edge, away from every clock edge."""
    period = on_grid(CLOCK_PERIOD_S)
    return case.clock_phase_s + (edge + 0.5) * period


def after(case, time):
    period = on_grid(CLOCK_PERIOD_S)
    return clock_gap(case, math.ceil((time - case.clock_phase_s) / period))


def offsets(loop, stop_s, seed):
    if loop is None:
        return []
    shortest = min(loop.period_s, loop.first_period_s) - 8 * loop.jitter_s
    count = int(stop_s / shortest) + 8
    return [on_grid(value) for value in control.jitter_offsets(loop, count, seed)]


def start(name, timing, seed, jitter=True):
    timing = quantized(timing)
    if not jitter:
        timing = ConverterTiming(replace(timing.reference, jitter_s=0.0),
                                 replace(timing.input, jitter_s=0.0) if timing.input else None)
    draws = np.random.default_rng(seed)
    input_period = timing.input.period_s if timing.input else 0.0
    case = Case(name, timing,
                reference_phase_s=on_grid(draws.uniform(0.2, 1.0) * timing.reference.period_s),
                input_phase_s=on_grid(draws.uniform(0.1, 1.0) * input_period),
                clock_phase_s=on_grid(draws.uniform(0.1, 0.9) * CLOCK_PERIOD_S))
    case.tolerance_s = on_grid(CLOCK_PERIOD_S) + 1e-9
    case.schedule = [(clock_gap(case, 1), "rst_n", 1), (clock_gap(case, 3), "en", 1)]
    return case


def finish(case, words, seed, horizon_s):
    """Runs the model until the case has the given number of words and fixes its stop."""
    case.reference_offsets = offsets(case.timing.reference, horizon_s, seed)
    case.input_offsets = offsets(case.timing.input, horizon_s, seed + 1)
    run = case.simulate(horizon_s)
    if len(run.words) < words:
        raise CaseError(f"{case.name}: {len(run.words)} words in {horizon_s} s, {words} needed")

    # room for a late valid, and for its negative clock edge that the bench samples
    period = on_grid(CLOCK_PERIOD_S)
    case.stop_s = on_grid(run.words[words - 1].valid_s + case.tolerance_s + 0.75 * period)
    run = case.simulate()
    if len(run.words) != words:
        raise CaseError(f"{case.name}: stop leaves {len(run.words)} words")
    case.words = run.words

    # the bench draws one offset ahead of the last edge
    case.reference_offsets = case.reference_offsets[:run.reference_edges + 2]
    case.input_offsets = case.input_offsets[:run.input_edges + 2]
    return run


def conversion_s(timing):
    input_period = timing.input.period_s if timing.input else math.inf
    wait = min(input_period, control.TIMEOUT_PERIODS * timing.reference.period_s)
    return wait + (control.WINDOW_PERIODS + 4) * timing.reference.period_s


def horizon(case, words):
    return 0.5e-3 + 2 * words * (conversion_s(case.timing) + case.timing.reference.period_s
                                 * control.TIMEOUT_PERIODS)


def seed_of(name, attempt):
    return zlib.crc32(f"{name}/{attempt}".encode())


def hazard_free(run, allowed=()):
    return all(kind in allowed for kind, _, _ in run.hazards)


def settled(name, build):
    """The first attempt of a case builder whose run sits on no decision hazard."""
    for attempt in range(TRIES):
        case, run = build(seed_of(name, attempt))
        if case is not None:
            return case
    raise CaseError(f"{name}: every one of {TRIES} phases sits on a hazard")


def steady_case(name, corner, iin, words=WORDS):
    def build(seed):
        case = start(name, model_timing(corner, iin), seed)
        run = finish(case, words, seed, horizon(case, words))
        return (case, run) if hazard_free(run, ("window_end",)) else (None, run)
    case = settled(name, build)
    case.about = f"{corner}, {iin * 1e9:g} nA, back-to-back conversions with en high"
    return case


def enable_case(name):
    """en dropped during a window, raised while idle, dropped while armed, pulsed in a window."""
    def build(seed):
        case = start(name, model_timing("tt", 16e-9), seed)
        period = case.timing.reference.period_s
        long = horizon(case, 8)
        case.reference_offsets = offsets(case.timing.reference, long, seed)
        case.input_offsets = offsets(case.timing.input, long, seed + 1)

        run = case.simulate(long)
        case.schedule.append((after(case, run.starts_s[1] + 10 * period), "en", 0))
        run = case.simulate(long)
        case.schedule.append((after(case, run.words[1].valid_s + 5 * period), "en", 1))
        run = case.simulate(long)
        armed = [time for time in run.armed_s if time > case.schedule[-1][0]][0]
        case.schedule.append((after(case, armed), "en", 0))
        run = case.simulate(long)
        case.schedule.append((after(case, run.words[2].valid_s + 3 * period), "en", 1))
        run = case.simulate(long)
        opened = [time for time in run.starts_s if time > case.schedule[-1][0]][0]
        case.schedule.append((after(case, opened + 5 * period), "en", 0))
        case.schedule.append((after(case, opened + 15 * period), "en", 1))
        run = finish(case, 5, seed, long)
        return (case, run) if hazard_free(run, ("window_end",)) else (None, run)
    case = settled(name, build)
    case.about = "tt, 16 nA, en dropped in a window, raised while idle, dropped while armed " \
                 "and pulsed low within a window"
    return case


def reset_case(name):
    """rst_n asserted in a window, while parked and between a store and its valid."""
    def build(seed):
        case = start(name, model_timing("tt", 16e-9), seed)
        period = case.timing.reference.period_s
        clock = on_grid(CLOCK_PERIOD_S)
        long = horizon(case, 8)
        case.reference_offsets = offsets(case.timing.reference, long, seed)
        case.input_offsets = offsets(case.timing.input, long, seed + 1)

        run = case.simulate(long)
        down = after(case, run.starts_s[1] + 10 * period)
        case.schedule += [(down, "rst_n", 0), (down + 3 * clock, "rst_n", 1)]
        run = case.simulate(long)
        parked = [time for time in run.parks_s if time > down][0]
        down = after(case, parked)
        if down >= [time for time in run.starts_s if time > parked][0]:
            return None, run
        case.schedule += [(down, "rst_n", 0), (down + 2 * clock, "rst_n", 1)]
        run = case.simulate(long)
        stored = [word.stored_s for word in run.words if word.stored_s > down][0]
        down = after(case, stored)
        case.schedule += [(down, "rst_n", 0), (down + 2 * clock, "rst_n", 1)]
        run = finish(case, 3, seed, long)
        return (case, run) if hazard_free(run, ("window_end",)) else (None, run)
    case = settled(name, build)
    case.about = "tt, 16 nA, rst_n asserted in a window, while parked and between a store " \
                 "and its valid"
    return case


def random_case(name, corner, iin, mean_gap_s=0.8e-3, length_s=12e-3):
    """en and rst_n moved at random clock gaps, from the case's seed."""
    def build(seed):
        case = start(name, model_timing(corner, iin), seed)
        draws = np.random.default_rng(seed)
        clock = on_grid(CLOCK_PERIOD_S)
        time = clock_gap(case, 4)
        while True:
            time = after(case, time + draws.exponential(mean_gap_s))
            if time > length_s:
                break
            if draws.uniform() < 0.8:
                case.schedule.append((time, "en", int(draws.uniform() < 0.7)))
            else:
                time += int(draws.integers(1, 4)) * clock
                case.schedule += [(time - clock, "rst_n", 0), (time, "rst_n", 1)]
        long = length_s + 4 * conversion_s(case.timing)
        case.reference_offsets = offsets(case.timing.reference, long, seed)
        case.input_offsets = offsets(case.timing.input, long, seed + 1)
        words = [word for word in case.simulate(long).words if word.valid_s < length_s]
        if not words:
            return None, None
        run = finish(case, len(words), seed, long)
        return (case, run) if hazard_free(run, ("window_end",)) else (None, run)
    case = settled(name, build)
    case.about = f"{corner}, {iin * 1e9:g} nA, en and rst_n moved at random"
    return case


def near_park_case(name):
    """The parking input edge 100 ps ahead of the reference edge that samples it."""
    lead = 100e-12

    def build(seed):
        case = start(name, model_timing("tt", 13.3e-9), seed, jitter=False)
        period = case.timing.reference.period_s
        case.tolerance_s += period
        long = horizon(case, WORDS)
        case.reference_offsets = offsets(case.timing.reference, long, seed)
        case.input_offsets = offsets(case.timing.input, long, seed + 1)
        armed = case.simulate(long).armed_s[0]
        target = armed + period - lead
        case.input_phase_s = on_grid(target % case.timing.input.period_s)
        run = finish(case, WORDS, seed, long)
        hazards = [hazard for hazard in run.hazards if hazard[0] != "window_end"]
        intended = len(hazards) == 1 and hazards[0][0] == "park" \
            and abs(hazards[0][1] - target) < 1e-12
        return (case, run) if intended else (None, run)
    case = settled(name, build)
    case.near = "park"
    case.about = "tt, 13.3 nA without jitter, the first parking edge 100 ps ahead of a " \
                 "reference edge"
    return case


def near_end_timing(count, release_delay_s, lead_s):
    """Typical loops without jitter that give count input edges a window, the last lead_s
    ahead of the window's last reference edge.

    The input loop is released when park_i falls, release_delay_s after the start edge,
    so the first period is shortened by that delay to place the edge.
    """
    timing = quantized(model_timing("tt", count * FULL_SCALE_A / 32))
    reference, source = timing.reference, timing.input
    first = control.WINDOW_PERIODS * reference.period_s - (count - 1) * source.period_s \
        - on_grid(release_delay_s) - lead_s
    return ConverterTiming(replace(reference, jitter_s=0.0),
                           replace(source, first_period_s=on_grid(first), jitter_s=0.0))


def near_end_case(name, release_delay_s):
    """The last counted input edge 100 ps ahead of the window's last reference edge."""
    lead = 100e-12
    count = 10

    def build(seed):
        case = start(name, near_end_timing(count, release_delay_s, lead), seed, jitter=False)
        case.release_delay_s = on_grid(release_delay_s)
        run = finish(case, WORDS, seed, horizon(case, WORDS))
        ends = [word for word in run.words if word.count == count and word.lower != (
            word.code, word.ovf)]
        clean = hazard_free(run, ("window_end",))
        return (case, run) if clean and len(ends) == WORDS else (None, run)
    case = settled(name, build)
    case.near = "end"
    case.about = f"tt, {count} nA without jitter, the last counted edge of every window " \
                 "100 ps ahead of the window's last reference edge, for a release " \
                 f"{picoseconds(release_delay_s)} ps after the start edge"
    return case


# Edges a window of the counter step cases: with its parking edge a conversion moves the
# input counter by 16, so that every window can end on a multiple of 16.
STEP_COUNT = 15

# input counter after each window's last edge; 127 to 128 moves all eight bits of a binary
# count, and each of the others at least five
STEP_ENDS = (80, 96, 112, 128)


def binary_step_bits(value, bits=control.COUNTER_BITS):
    """Bits of a binary counter that move when it steps to value."""
    mask = (1 << bits) - 1
    return bin((value ^ (value - 1)) & mask).count("1")


def counter_step_case(name, release_delay_s, lead_s):
    """The last counted input edge of every window lead_s ahead of the window's last
    reference edge, on a step of the input counter that moves at least five bits of a
    binary count.

    The Gray-coded counter moves one bit there, so the word is exact or one count low
    whatever the lead. A binary counter moves five to eight bits, each at its own clock to
    output delay, and a lead within that spread snapshots a half-moved word. en is raised
    after as many free input edges as put the windows' ends on STEP_ENDS.
    """
    def build(seed):
        case = start(name, near_end_timing(STEP_COUNT, release_delay_s, lead_s), seed,
                     jitter=False)
        case.release_delay_s = on_grid(release_delay_s)
        period = case.timing.input.period_s
        reset = case.schedule[0]
        enable = reset[0] + (STEP_ENDS[0] - STEP_COUNT - 1) * period
        for _ in range(4):
            case.schedule = [reset, (after(case, enable), "en", 1)]
            run = finish(case, len(STEP_ENDS), seed, enable + horizon(case, len(STEP_ENDS)))
            ends = tuple(word.counter for word in run.words)
            if ends == STEP_ENDS:
                break
            enable += (STEP_ENDS[0] - ends[0]) * period
        intended = ends == STEP_ENDS and all(
            (word.code, word.ovf, word.lower) == (STEP_COUNT, False, (STEP_COUNT - 1, False))
            for word in run.words)
        return (case, run) if intended and hazard_free(run, ("window_end",)) else (None, run)
    case = settled(name, build)
    case.near = "end"
    case.about = f"tt, {STEP_COUNT} nA without jitter, the last counted edge of every window " \
                 f"{picoseconds(lead_s)} ps ahead of the window's last reference edge, on the " \
                 f"input counter's steps to {', '.join(map(str, STEP_ENDS))}, for a release " \
                 f"{picoseconds(release_delay_s)} ps after the start edge"
    return case


def standard_cases():
    cases = []
    for corner in CORNERS:
        for iin in CODE_INPUTS_A:
            cases.append(steady_case(f"{corner}_{iin * 1e9:g}n".replace(".", "p"), corner, iin))
    cases.append(steady_case("tt_zero", "tt", 0.0))
    cases.append(steady_case("tt_32p5n", "tt", 32.5e-9))
    cases.append(steady_case("tt_1030n", "tt", 1.03e-6))
    cases.append(enable_case("tt_enable"))
    cases.append(reset_case("tt_reset"))
    for number, (corner, iin) in enumerate(RANDOM_CASES, start=1):
        cases.append(random_case(f"{corner}_random{number}", corner, iin))
    cases.append(near_park_case("tt_near_park"))
    return cases


# case files

ACCEPTS = f"""\
# Every word must match, in order and in number. Where an input edge lies less than
# {control.GUARD_S * 1e9:g} ns ahead of a window's last reference edge, the word one count lower
# is also accepted, because the snapshot of the Gray-coded counter may miss that edge and
# can never see a half-moved word. A valid may come one clock period (and one reference
# period in a case whose parking edge sits on a reference edge) from the model's time.
"""


def write_case(path, case, command):
    timing = case.timing
    records = [f"case {case.name}"]

    def loop(name, timing, phase):
        if timing is None:
            return f"{name} none"
        return (f"{name} {picoseconds(timing.period_s)} {picoseconds(timing.high_s)} "
                f"{picoseconds(timing.first_period_s)} {picoseconds(phase)}")

    records.append(loop("reference", timing.reference, case.reference_phase_s))
    records.append(loop("input", timing.input, case.input_phase_s))
    records.append(f"clock {picoseconds(CLOCK_PERIOD_S)} {picoseconds(case.clock_phase_s)}")
    records.append(f"tolerance {picoseconds(case.tolerance_s)}")
    records.append(f"stop {picoseconds(case.stop_s)}")
    if case.near:
        records.append(f"near {case.near}")
    for time, name, value in sorted(case.schedule):
        records.append(f"set {picoseconds(time)} {name} {int(value)}")
    records += [f"r {picoseconds(value)}" for value in case.reference_offsets]
    records += [f"i {picoseconds(value)}" for value in case.input_offsets]
    for word in case.words:
        records.append(f"word {word.code} {int(word.ovf)} {word.lower[0]} {int(word.lower[1])} "
                       f"{picoseconds(word.valid_s)}")
    records.append(f"end {len(records)}")
    header = [f"# generated by {command}",
              f"# {case.about}; loop timing from the transistor figures, words from "
              "model/control.py",
              "# times in ps"]
    with open(path, "w") as handle:
        handle.write("\n".join(header) + "\n" + ACCEPTS + "\n".join(records) + "\n")


@dataclass
class CaseFile:
    name: str = ""
    loops: dict = field(default_factory=dict)
    clock: tuple = ()
    tolerance: int = 0
    stop: int = 0
    near: str = ""
    schedule: list = field(default_factory=list)
    reference_offsets: list = field(default_factory=list)
    input_offsets: list = field(default_factory=list)
    words: list = field(default_factory=list)


def integers(fields, count, line):
    if len(fields) != count:
        raise CaseError(f"line {line}: expected {count} numbers, got {len(fields)}")
    try:
        return [int(value) for value in fields]
    except ValueError as error:
        raise CaseError(f"line {line}: {error}") from error


def read_case(path):
    """Reads a case file back, as the bench does, and fails on anything it cannot read."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read case {path}: {error.strerror}") from error
    case = CaseFile()
    records = 0
    ended = False
    for number, text in enumerate(lines, start=1):
        if not text.strip() or text.startswith("#"):
            continue
        if ended:
            raise CaseError(f"line {number}: record after the end")
        tag, *fields = text.split()
        if tag == "end":
            if integers(fields, 1, number)[0] != records:
                raise CaseError(f"line {number}: end counts {fields[0]} records, read {records}")
            ended = True
            continue
        records += 1
        if tag == "case" and len(fields) == 1:
            case.name = fields[0]
        elif tag in ("reference", "input"):
            if tag == "input" and fields == ["none"]:
                case.loops[tag] = None
            else:
                case.loops[tag] = integers(fields, 4, number)
        elif tag == "clock":
            case.clock = tuple(integers(fields, 2, number))
        elif tag == "tolerance":
            case.tolerance = integers(fields, 1, number)[0]
        elif tag == "stop":
            case.stop = integers(fields, 1, number)[0]
        elif tag == "near" and fields in (["park"], ["end"]):
            case.near = fields[0]
        elif tag == "set" and len(fields) == 3 and fields[1] in ("en", "rst_n"):
            time, value = integers([fields[0], fields[2]], 2, number)
            case.schedule.append((time, fields[1], value))
        elif tag == "r":
            case.reference_offsets += integers(fields, 1, number)
        elif tag == "i":
            case.input_offsets += integers(fields, 1, number)
        elif tag == "word":
            case.words.append(tuple(integers(fields, 5, number)))
        else:
            raise CaseError(f"line {number}: cannot read '{text}'")
    if not ended:
        raise CaseError(f"{path}: no end record")
    missing = [name for name in ("reference", "input") if name not in case.loops]
    if not case.name or missing or not case.clock or case.stop <= 0:
        raise CaseError(f"{path}: case name, loops, clock or stop missing")
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(description="Case files of the control's testbench.")
    parser.add_argument("folder")
    parser.add_argument("--near-end", type=float, metavar="RELEASE_DELAY_PS",
                        help="write only the near-end case for this release delay")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    command = "python3 -m model.stimulus " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if args.near_end is not None:
            cases = [near_end_case("tt_near_end", args.near_end * PICOSECOND)]
        else:
            cases = standard_cases()
        for case in cases:
            write_case(os.path.join(args.folder, case.name + ".case"), case, command)
            print(f"{case.name}: {len(case.words)} words")
    except (CaseError, control.ControlError) as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
