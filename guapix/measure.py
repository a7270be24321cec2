"""Channel measurements."""

import math

WINDOW_CODES = 128
FIRST_GOOD_CODE = 8
LAST_GOOD_CODE = 120
WORD_BITS = 10


class MeasureError(Exception):
    """A measurement that cannot give a figure."""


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


def cds_error(reset_code, signal_code, step_volts, lsb_volts, gain=1.0):
    """Return the CDS code difference less the FD step in LSB, and the difference."""
    if lsb_volts <= 0:
        raise MeasureError(f"bad LSB {lsb_volts!r}")
    difference = signal_code - reset_code
    return abs(difference - gain * step_volts / lsb_volts), difference
