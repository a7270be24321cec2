"""Production trim of the master reference."""

import math
from dataclasses import dataclass, field
from typing import Callable

TARGET_NA = 250.0
BITS = 5
CODES = 1 << BITS

# plausible pad currents; anything outside is a broken contact or a unit slip
LOWEST_NA = 50.0
HIGHEST_NA = 1000.0


class TrimError(Exception):
    """A reading or a search that production must reject."""


@dataclass
class TrimResult:
    code: int
    current_na: float
    readings: dict = field(default_factory=dict)


def parse_reading(text) -> float:
    """Return a pad reading, given in amperes as text, in nA."""
    if text is None:
        raise TrimError("missing pad reading")
    if not isinstance(text, str):
        raise TrimError(f"pad reading is not text: {text!r}")
    stripped = text.strip()
    if not stripped:
        raise TrimError("empty pad reading")
    try:
        amperes = float(stripped)
    except ValueError:
        raise TrimError(f"garbled pad reading: {stripped!r}") from None
    if not math.isfinite(amperes):
        raise TrimError(f"non-numeric pad reading: {stripped!r}")
    nanoamperes = amperes * 1e9
    if not LOWEST_NA <= nanoamperes <= HIGHEST_NA:
        raise TrimError(f"pad reading out of range: {nanoamperes:.4g} nA")
    return nanoamperes


def trim(read: Callable[[int], str], target_na: float = TARGET_NA) -> TrimResult:
    """Pick the code whose pad current lies nearest the target.

    read(code) returns the pad current at that code in amperes, as text.
    The current rises with the code.
    """
    readings = {}

    def current(code):
        if code not in readings:
            readings[code] = parse_reading(read(code))
        return readings[code]

    # binary search for the highest code at or below the target
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if current(trial) <= target_na:
            code = trial

    # check that the range brackets the target
    if code == 0 and current(0) > target_na:
        raise TrimError(f"code 0 reads {current(0):.1f} nA, above the {target_na:g} nA target")
    if code == CODES - 1 and current(code) < target_na:
        raise TrimError(f"code {code} reads {current(code):.1f} nA, below the {target_na:g} nA target")

    # verify against the neighbours, and walk while one of them is nearer
    for _ in range(CODES):
        neighbours = [c for c in (code - 1, code + 1) if 0 <= c < CODES]
        best = min([code] + neighbours, key=lambda c: abs(current(c) - target_na))
        if best == code:
            break
        code = best
    else:
        raise TrimError("code search did not settle")

    return TrimResult(code=code, current_na=current(code), readings=dict(readings))
