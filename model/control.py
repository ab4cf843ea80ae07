import math
from dataclasses import dataclass, field

import numpy as np

WINDOW_PERIODS = 32
TIMEOUT_PERIODS = 32
FULL_SCALE = 32
COUNTER_BITS = 8

# decisions closer than this to the edge that samples them are reported
GUARD_S = 2e-9


class ControlError(Exception):
    pass


@dataclass(frozen=True)
class Word:
    code: int
    ovf: bool
    count: int | None
    stored_s: float
    valid_s: float
    lower: tuple[int, bool]
    # the input edge counter's value at the window's last sample, as a binary count
    counter: int | None = None


@dataclass
class Run:
    words: list[Word] = field(default_factory=list)
    hazards: list[tuple[str, float, float]] = field(default_factory=list)
    armed_s: list[float] = field(default_factory=list)
    parks_s: list[float] = field(default_factory=list)
    starts_s: list[float] = field(default_factory=list)
    releases_s: list[float] = field(default_factory=list)
    reference_edges: int = 0
    input_edges: int = 0


def jitter_offsets(loop, count, seed):
    """Period jitter draws of one loop, one for each rising edge, from a fixed seed."""
    if loop is None or loop.jitter_s == 0:
        return [0.0] * count
    return list(np.random.default_rng(seed).normal(0.0, loop.jitter_s, count))


def word_of(count, over_before):
    if over_before or count >= FULL_SCALE:
        return 0, True
    return count, False


class Loop:
    def __init__(self, timing, phase_s, offsets):
        self.timing = timing
        self.offsets = offsets
        self.edges = 0
        self.next_s = None
        if timing is not None:
            self.next_s = phase_s + self.offset()

    def offset(self):
        if self.edges >= len(self.offsets):
            raise ControlError(f"loop ran past its {len(self.offsets)} jitter offsets")
        return self.offsets[self.edges]

    def rise(self):
        time = self.next_s
        self.edges += 1
        self.next_s = time + self.timing.period_s + self.offset()
        return time

    def park(self):
        self.next_s = None

    def release(self, time):
        if self.timing is not None:
            self.next_s = time + self.timing.first_period_s + self.offset()


class Control:
    def __init__(self, release_delay_s, guard_s):
        self.release_delay_s = release_delay_s
        self.guard_s = guard_s
        self.clear()

    def clear(self):
        # reference domain
        self.state = "idle"
        self.waited = 0
        self.parked = False
        self.park_seen = False
        self.releasing = False
        self.edges = 0
        self.last_edge_s = -math.inf
        self.base = 0
        self.samples = 0
        self.over = False
        self.window_end = None
        self.result = (0, False, None, 0.0, (0, False), None)
        self.toggle = False

        # host domain
        self.en_meta = self.en_sync = False
        self.toggle_meta = self.toggle_sync = self.toggle_seen = False

    def may_park(self):
        return self.state == "armed" and not self.releasing


def simulate(timing, reference_phase_s, clock_period_s, schedule, stop_s, *,
             input_phase_s=None, clock_phase_s=None, reference_offsets=None, input_offsets=None,
             seed=0, release_delay_s=0.0, guard_s=GUARD_S):
    """Stored words of the conversion control, from the loop edges and the host schedule.

    timing.input is None for zero input. The schedule lists (time_s, "en" or "rst_n", value),
    and both start low. Jitter offsets, one for each rising edge, are drawn from seed unless
    given.
    """
    reference = timing.reference
    source = timing.input
    if clock_phase_s is None:
        clock_phase_s = clock_period_s / 2
    if input_phase_s is None:
        input_phase_s = source.period_s / 2 if source else 0.0

    # enough draws for the whole run
    if reference_offsets is None:
        count = int(stop_s / reference.period_s) + 8
        reference_offsets = jitter_offsets(reference, count, seed)
    if input_offsets is None:
        count = int(stop_s / min(source.period_s, source.first_period_s)) + 8 if source else 0
        input_offsets = jitter_offsets(source, count, seed + 1)

    run = Run()
    control = Control(release_delay_s, guard_s)
    reference_loop = Loop(reference, reference_phase_s, reference_offsets)
    input_loop = Loop(source, input_phase_s, input_offsets)
    host = sorted(schedule)
    for _, name, _ in host:
        if name not in ("en", "rst_n"):
            raise ControlError(f"unknown schedule signal {name}")
    inputs = {"en": False, "rst_n": False}

    # records for the hazard search
    reference_times, input_times, clock_times = [], [], []
    park_changes, sync_changes, host_changes = [], [], []
    window_ends = []

    def park_enable_changed(time, before):
        if control.may_park() != before:
            park_changes.append(time)

    clock_edge = clock_phase_s
    step = 0
    while True:
        candidates = [
            (host[step][0] if step < len(host) else math.inf, 0),
            (clock_edge, 1),
            (reference_loop.next_s, 2),
            (input_loop.next_s if input_loop.next_s is not None else math.inf, 3),
        ]
        time, kind = min(candidates)
        if time >= stop_s:
            break

        if kind == 0:
            _, name, value = host[step]
            step += 1
            value = bool(value)
            if value == inputs[name]:
                continue
            inputs[name] = value
            host_changes.append((time, name))
            if name == "rst_n" and not value:
                before = control.may_park()
                if control.parked:
                    input_loop.release(time + release_delay_s)
                    run.releases_s.append(time)
                control.clear()
                park_enable_changed(time, before)
            continue

        if kind == 1:
            clock_edge += clock_period_s
            clock_times.append(time)
            if not inputs["rst_n"]:
                continue
            host_edge(control, run, time, inputs["en"], sync_changes)
            continue

        if kind == 2:
            reference_loop.rise()
            reference_times.append(time)
            run.reference_edges += 1
            if not inputs["rst_n"]:
                continue
            before = control.may_park()
            reference_edge(control, run, time, input_loop, window_ends)
            park_enable_changed(time, before)
            continue

        input_loop.rise()
        input_times.append(time)
        run.input_edges += 1
        if not inputs["rst_n"]:
            continue
        control.edges = (control.edges + 1) % (1 << COUNTER_BITS)
        control.last_edge_s = time
        if control.may_park():
            control.parked = True
            input_loop.park()
            run.parks_s.append(time)

    find_hazards(run, guard_s, reference_times, input_times, clock_times, park_changes,
                 sync_changes, host_changes, window_ends)
    return run


def reference_edge(control, run, time, input_loop, window_ends):
    seen = control.park_seen
    releasing = control.releasing
    control.park_seen = control.parked
    count = (control.edges - control.base) % (1 << COUNTER_BITS)

    # The park is sampled at one edge and released at the next, so the counter
    # has been still for a whole reference period when the window opens.
    release = seen and not releasing and control.state != "window"
    control.releasing = release
    if release:
        control.parked = False
        input_loop.release(time + control.release_delay_s)
        run.releases_s.append(time)

    if control.state == "armed" and seen and not releasing:
        control.state = "window"
        control.base = control.edges
        control.samples = 0
        control.over = False
        run.starts_s.append(time)
        return

    if control.state == "window":
        control.samples += 1
        if control.samples <= WINDOW_PERIODS:
            over_before = control.over
            control.over = control.over or count >= FULL_SCALE
            if control.samples == WINDOW_PERIODS:
                close = time - control.last_edge_s < control.guard_s
                control.window_end = (count, over_before, close, control.edges)
                window_ends.append(time)
            return

        # An input edge just ahead of the window's last sample may miss it,
        # so the word one count lower is also accepted.
        final, over_before, close, counter = control.window_end
        code, ovf = word_of(final, over_before)
        lower = word_of(final - 1, over_before) if close and final > 0 else (code, ovf)
        store(control, (code, ovf, final, time, lower, counter))
        rearm(control, run, time)
        return

    if control.state == "armed":
        control.waited += 1
        if control.waited == TIMEOUT_PERIODS:
            store(control, (0, False, None, time, (0, False), None))
            rearm(control, run, time)
        return

    rearm(control, run, time)


def store(control, result):
    control.result = result
    control.toggle = not control.toggle


def rearm(control, run, time):
    control.waited = 0
    if control.en_sync:
        if control.state != "armed":
            run.armed_s.append(time)
        control.state = "armed"
    else:
        control.state = "idle"


def host_edge(control, run, time, en, sync_changes):
    change = control.toggle_sync != control.toggle_seen
    if control.en_meta != control.en_sync:
        sync_changes.append(time)
    control.en_sync, control.en_meta = control.en_meta, en
    control.toggle_seen = control.toggle_sync
    control.toggle_sync = control.toggle_meta
    control.toggle_meta = control.toggle
    if change:
        code, ovf, count, stored_s, lower, counter = control.result
        run.words.append(Word(code, ovf, count, stored_s, time, lower, counter))


def nearest(times, time):
    if not times:
        return math.inf
    index = np.searchsorted(times, time)
    distances = [abs(times[i] - time) for i in (index - 1, index) if 0 <= i < len(times)]
    return min(distances)


def find_hazards(run, guard_s, reference_times, input_times, clock_times, park_changes,
                 sync_changes, host_changes, window_ends):
    hazards = run.hazards

    # an input edge against the reference edge that arms or disarms the park
    for time in input_times:
        distance = nearest(park_changes, time)
        if distance < guard_s:
            hazards.append(("park_enable", time, distance))

    # the parking edge against the reference edge that samples it
    for time in run.parks_s:
        index = np.searchsorted(reference_times, time)
        if index < len(reference_times) and reference_times[index] - time < guard_s:
            hazards.append(("park", time, reference_times[index] - time))

    # the last counted input edge against the end of the window
    for time in window_ends:
        index = np.searchsorted(input_times, time, side="right")
        if index > 0 and time - input_times[index - 1] < guard_s:
            hazards.append(("window_end", time, time - input_times[index - 1]))

    for time in sync_changes:
        distance = nearest(reference_times, time)
        if distance < guard_s:
            hazards.append(("en_sync", time, distance))

    for time, name in host_changes:
        edges = clock_times if name == "en" else sorted(reference_times + input_times
                                                         + clock_times)
        distance = nearest(edges, time)
        if distance < guard_s:
            hazards.append((name, time, distance))
    hazards.sort(key=lambda hazard: hazard[1])

