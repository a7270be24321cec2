"""Channel measurements."""

import math

WINDOW_CODES = 128
FIRST_GOOD_CODE = 8
LAST_GOOD_CODE = 120
WORD_BITS = 10


class MeasureError(Exception):
    """A measurement that cannot give a figure."""


def require(found, names, run):
    """Fail unless a run printed every named figure as a finite number."""
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{run} run gave no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise MeasureError(f"{run} run gave {name} = {found[name]!r}")


def gray_to_binary(gray):
    """Return the binary value of a Gray code."""
    if gray < 0:
        raise MeasureError(f"negative Gray code {gray}")
    binary = gray
    shift = gray >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return binary


def read_bits(levels, supply):
    """Return the stored bits from the read-line voltages at the sense instant.

    levels[k] is RBLk in volts. A stored 1 discharges its pre-charged line, so a
    line below half the supply reads 1. A line within 10% of half the supply is
    not a clean read.
    """
    if not supply or not math.isfinite(supply) or supply <= 0:
        raise MeasureError(f"bad supply {supply!r}")
    bits = []
    for index, level in enumerate(levels):
        if level is None or not math.isfinite(level):
            raise MeasureError(f"RBL{index} has no reading")
        if abs(level - supply / 2) < 0.1 * supply:
            raise MeasureError(f"RBL{index} at {level:.3f} V is too near half the supply to read")
        bits.append(1 if level < supply / 2 else 0)
    return bits


def word(bits, first):
    """Return the 10-bit word whose LSB is bits[first]."""
    if len(bits) < first + WORD_BITS:
        raise MeasureError(f"need bits {first} to {first + WORD_BITS - 1}, have {len(bits)}")
    return sum(bit << position for position, bit in enumerate(bits[first:first + WORD_BITS]))


def window_code(code, first_code, name):
    """Return a trip's code within its window, failing near the window's ends."""
    inside = code - first_code
    if not FIRST_GOOD_CODE <= inside <= LAST_GOOD_CODE:
        raise MeasureError(f"{name} trip at code {inside} of its window, outside "
                           f"{FIRST_GOOD_CODE} to {LAST_GOOD_CODE}")
    return inside


def farthest(values, target):
    """Return the value farthest from the target; the first of equals wins."""
    if not values:
        raise MeasureError("no values to choose from")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"bad value {value!r}")
    return max(values, key=lambda value: abs(value - target))


def cds_error(reset_code, signal_code, step_volts, lsb_volts):
    """Return the CDS code difference less the FD step in LSB, and the difference."""
    if lsb_volts <= 0:
        raise MeasureError(f"bad LSB {lsb_volts!r}")
    difference = signal_code - reset_code
    return abs(difference - step_volts / lsb_volts), difference


def code_at(bus, time):
    """Return the binary code on the bus at a time, from (start, end, code) intervals."""
    if time is None or not math.isfinite(time):
        raise MeasureError(f"bad time {time!r}")
    for start, end, code in bus:
        if start <= time < end:
            return code
    raise MeasureError(f"{time * 1e6:.4f} us lies outside the schedule's bus")


def check_word(stored, bus, close_time, name):
    """Return the bus code at which a bank closed, failing unless the stored word is it or a neighbour."""
    expected = code_at(bus, close_time)
    if abs(stored - expected) > 1:
        raise MeasureError(f"{name} bank closed at {close_time * 1e6:.4f} us on code {expected} "
                           f"but stored {stored}")
    return expected


def level_error(step_volts, target_volts, tolerance=0.01):
    """Return the step's relative miss of its named level, failing beyond the tolerance."""
    if not target_volts or target_volts <= 0:
        raise MeasureError(f"bad target {target_volts!r}")
    if step_volts is None or not math.isfinite(step_volts):
        raise MeasureError(f"bad step {step_volts!r}")
    miss = step_volts / target_volts - 1
    if abs(miss) > tolerance:
        raise MeasureError(f"FD step {step_volts * 1e3:.3f} mV misses {target_volts * 1e3:.3f} mV "
                           f"by {miss * 100:+.2f} %")
    return miss


def charge_scale(step_volts, target_volts, scale_now=1.0):
    """Return the charge scale that moves a measured step to its named level."""
    if step_volts is None or not math.isfinite(step_volts) or step_volts <= 0:
        raise MeasureError(f"bad located step {step_volts!r}")
    if target_volts <= 0:
        raise MeasureError(f"bad target {target_volts!r}")
    return scale_now * target_volts / step_volts


def drift(change_volts, seconds):
    """Return the size of a node's drift over an interval in uV/us (which is V/s)."""
    if seconds <= 0:
        raise MeasureError(f"bad interval {seconds!r}")
    if change_volts is None or not math.isfinite(change_volts):
        raise MeasureError(f"bad change {change_volts!r}")
    return abs(change_volts) / seconds


def settle(changes_volts, seconds):
    """Return the larger drift of several samples over the same interval, in uV/us."""
    if not changes_volts:
        raise MeasureError("no drift to judge")
    return max(drift(change, seconds) for change in changes_volts)


def kick_margin(threshold_volts, kicks_volts):
    """Return the trip threshold less the larger kick, in volts."""
    if not kicks_volts:
        raise MeasureError("no kick to judge")
    for value in [threshold_volts, *kicks_volts]:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"bad level {value!r}")
    return threshold_volts - max(kicks_volts)
