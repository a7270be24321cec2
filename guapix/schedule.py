"""Conversion schedule."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field

from guapix.measure import gray_to_binary

LEVELS = ("az", "tg", "wen_rst", "wen_sig", "precharge_n", "rsel", "ramp_top", "ramp_run", "busy")
SIGNALS = LEVELS + ("gray",)
WIDTH = 10
SLOPE_V_S = 2161.0
DRIVER_OHMS = 300
RAMP_OHMS = 1000
EDGE_S = 1e-9
HEADER = re.compile(r"^# period_ns (\d+(?:\.\d*)?)$")
RUN_SECONDS = 60

# bench node driven by each schedule line
DRIVEN = {"az": "AZ_NEAR", "tg": "TG", "wen_rst": "WEN_RST_NEAR", "wen_sig": "WEN_SIG_NEAR",
          "rsel": "RSEL_NEAR", "precharge_n": "PCH"}


class ScheduleError(Exception):
    """A schedule that cannot drive the bench."""


@dataclass
class Schedule:
    period: float
    end: float
    changes: dict = field(default_factory=dict)

    @property
    def lsb(self):
        return SLOPE_V_S * self.period

    def level(self, name, time):
        """Return the value of a line at a time; a change at exactly that time counts."""
        value = self.changes[name][0][1]
        for instant, new in self.changes[name]:
            if instant > time:
                break
            value = new
        return value

    def edges(self, name, value):
        """Return the times at which a line changes to the value."""
        found = []
        previous = self.changes[name][0][1]
        for instant, new in self.changes[name][1:]:
            if new != previous and new == value:
                found.append(instant)
            previous = new
        return found

    def rise(self, name, index=0):
        return self._pick(name, 1, index, "rise")

    def fall(self, name, index=0):
        return self._pick(name, 0, index, "fall")

    def _pick(self, name, value, index, word):
        times = self.edges(name, value)
        if not -len(times) <= index < len(times):
            raise ScheduleError(f"{name} has no {word} number {index} ({len(times)} in the schedule)")
        return times[index]

    def bus(self):
        """Return (start, end, binary code) for every code the bus carries, up to the end."""
        steps = self.changes["gray"]
        intervals = []
        for number, (start, gray) in enumerate(steps):
            start = 0.0 if number == 0 else start
            end = steps[number + 1][0] if number + 1 < len(steps) else self.end
            intervals.append((start, end, gray_to_binary(gray)))
        return intervals

    def next_bus_edge(self, time):
        """Return the first bus change after a time."""
        for instant, _ in self.changes["gray"][1:]:
            if instant > time:
                return instant
        raise ScheduleError(f"no bus change after {time * 1e6:.3f} us")

    def sense(self):
        """Return the read-out's sampling edge, the first clock edge after RSEL rises."""
        return self.rise("rsel", -1) + self.period


def parse(text):
    """Return the schedule that the sequencer's testbench wrote, failing on anything else."""
    lines = text.splitlines()
    if not lines:
        raise ScheduleError("empty schedule")

    # read the clock period
    match = HEADER.match(lines[0].strip())
    if not match:
        raise ScheduleError(f"line 1: expected '# period_ns N', got {lines[0]!r}")
    period = float(match.group(1)) * 1e-9
    if period <= 0:
        raise ScheduleError(f"line 1: period {period!r}")

    # collect each line's changes in time order
    changes = {name: [] for name in SIGNALS}
    end = None
    last = 0.0
    for number, line in enumerate(lines[1:], 2):
        if end is not None:
            if line.strip():
                raise ScheduleError(f"line {number}: text after the end line")
            continue
        words = line.split()
        if len(words) != 3:
            raise ScheduleError(f"line {number}: expected 'TIME_NS NAME VALUE', got {line!r}")
        try:
            instant = round(float(words[0]) * 1e3) * 1e-12
            value = int(words[2])
        except (ValueError, OverflowError):
            raise ScheduleError(f"line {number}: garbled {line!r}") from None
        name = words[1]
        if instant < last:
            raise ScheduleError(f"line {number}: time goes back to {words[0]} ns")
        last = instant
        if name == "end":
            end = instant
            continue
        if name not in changes:
            raise ScheduleError(f"line {number}: unknown signal {name!r}")
        top = (1 << WIDTH) - 1 if name == "gray" else 1
        if not 0 <= value <= top:
            raise ScheduleError(f"line {number}: {name} value {value} outside 0 to {top}")
        changes[name].append((instant, value))

    # check that the file ended and every line has a starting level
    if end is None:
        raise ScheduleError("the schedule has no end line")
    missing = [name for name in SIGNALS if not changes[name]]
    if missing:
        raise ScheduleError(f"the schedule never gives {', '.join(missing)}")
    late = [name for name in SIGNALS if changes[name][0][0] >= period]
    if late:
        raise ScheduleError(f"no starting level for {', '.join(late)}")
    return Schedule(period=period, end=end, changes=changes)


def run(image, folder, name, signal_first, prior_word=None):
    """Run the schedule testbench in the run folder and return its schedule."""
    if not image.is_file():
        raise ScheduleError(f"missing {image}; run make rtl first")
    local = folder / image.name
    if not local.is_file():
        shutil.copy(image, local)
    out = f"{name}.txt"
    command = ["vvp", "-n", local.name, f"+out={out}", f"+signal_first={signal_first}"]
    if prior_word is not None:
        command.append(f"+prior_word={prior_word}")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ScheduleError(f"{name}: vvp ran past {RUN_SECONDS} s") from None
    (folder / f"{name}.vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise ScheduleError(f"{name}: vvp exited {done.returncode}, see {name}.vvp.log")
    path = folder / out
    if not path.is_file():
        raise ScheduleError(f"{name}: vvp wrote no {out}")
    return parse(path.read_text())


def number(value):
    return f"{value:.12g}"


def pwl(corners):
    """Return a PWL source body, four corners a line, or a DC level for one corner."""
    if len(corners) == 1:
        return f"DC {corners[0][1]}"
    parts = [f"{number(time)} {level}" for time, level in corners]
    rows = [" ".join(parts[start:start + 4]) for start in range(0, len(parts), 4)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def line_corners(steps, stop, level_of, edge=EDGE_S):
    """Return the corners of a line that moves linearly over edge from each change."""
    previous = level_of(steps[0][1])
    corners = [(0.0, previous)]
    for instant, value in steps[1:]:
        if instant >= stop:
            break
        level = level_of(value)
        if level != previous:
            corners += [(instant, previous), (instant + edge, level)]
            previous = level
    return corners


def ramp_corners(schedule, stop, edge=EDGE_S):
    """Return RAMP's corners in volts as deck expressions of vaz and vtop."""
    lsb = schedule.lsb
    corners = [(0.0, "{vaz}")]
    top = schedule.rise("ramp_top")
    if top >= stop:
        return corners
    corners += [(top, "{vaz}"), (top + edge, "{vtop}")]
    starts = schedule.edges("ramp_run", 1)
    ends = schedule.edges("ramp_run", 0)
    bus = schedule.bus()
    for start in starts:
        if start >= stop:
            break
        if start <= top:
            raise ScheduleError("the ramp runs before it is at its top")
        first = next(code for begin, finish, code in bus if begin <= start < finish)
        offset = first * lsb
        if first:
            corners += [(start - edge, "{vtop}"), (start, f"{{vtop-{number(offset)}}}")]
        else:
            corners.append((start, "{vtop}"))
        finish = next((end for end in ends if end > start), None)
        if finish is None:
            raise ScheduleError(f"the ramp started at {start * 1e6:.3f} us never returns")
        if finish >= stop:
            corners.append((stop, f"{{vtop-{number(offset + SLOPE_V_S * (stop - start))}}}"))
            break
        fall = offset + SLOPE_V_S * (finish - start)
        corners += [(finish, f"{{vtop-{number(fall)}}}"), (finish + edge, "{vtop}")]
    return corners


def include(schedule, stop, hold_bus=False):
    """Return the bench's PWL sources and their drivers from the schedule.

    Every logic line is a 300 ohm driver whose output moves linearly over 1 ns
    from the instant the sequencer changes it. RAMP comes from a 1 kohm source.
    With hold_bus the count bus stays at its starting code.
    """
    high = "{vsup}"
    lines = ["* Row controls, count bus and RAMP from the sequencer's run",
             f"* Logic lines: {DRIVER_OHMS} ohm drivers with {EDGE_S * 1e9:g} ns linear edges"]
    for name, node in DRIVEN.items():
        corners = line_corners(schedule.changes[name], stop, lambda value: high if value else "0")
        lines.append(f"V{name} {name.upper()}_DRIVE 0 {pwl(corners)}")
        lines.append(f"R{name} {name.upper()}_DRIVE {node} {DRIVER_OHMS}")

    steps = schedule.changes["gray"]
    if hold_bus:
        steps = steps[:1]
    for bit in reversed(range(WIDTH)):
        corners = line_corners(steps, stop, lambda value, bit=bit: high if value >> bit & 1 else "0")
        lines.append(f"Vgray{bit} GRAY{bit}_DRIVE 0 {pwl(corners)}")
        lines.append(f"Rgray{bit} GRAY{bit}_DRIVE GRAY{bit}_NEAR {DRIVER_OHMS}")

    lines.append(f"Vramp RAMP_DRIVE 0 {pwl(ramp_corners(schedule, stop))}")
    lines.append(f"Rramp RAMP_DRIVE RAMP_NEAR {RAMP_OHMS}")
    return "\n".join(lines) + "\n"

