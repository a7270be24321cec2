"""Tail bench."""

import math
import sys

from guapix import bench
from guapix.measure import MeasureError, farthest
from guapix.trim import TrimError

DECK = bench.ROOT / "bench/tail.sp"
TARGET_NA = 25.0
LEVELS = ["tail_vaz_na", "tail_low_na"]
REQUIRED = LEVELS + ["master_na", "sink_na", "vss_rise_mv"]

# currents a working bias can give; outside them the deck read the wrong device
LOWEST_NA = 1.0
HIGHEST_NA = 1000.0


def summarise(found):
    """Check the deck's figures and add tail_na, the level farthest from the target."""
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise MeasureError(f"the tail deck gave no {', '.join(missing)}")
    for name in REQUIRED:
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is {found[name]!r}")
    for name in LEVELS + ["master_na", "sink_na"]:
        if not LOWEST_NA <= found[name] <= HIGHEST_NA:
            raise MeasureError(f"{name} of {found[name]:.4g} nA is not a bias current")

    summary = dict(found)
    summary["tail_na"] = farthest([found[name] for name in LEVELS], TARGET_NA)
    return summary


def main():
    try:
        code, pad_na, found = bench.run_deck(DECK)
        summary = summarise(found)
    except (bench.BenchError, TrimError, MeasureError) as failure:
        bench.log(f"failed: {failure}")
        return 1
    bench.report(code, pad_na, summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
