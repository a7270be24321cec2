"""Tail bench."""

import sys

from guapix import bench
from guapix.measure import MeasureError, farthest
from guapix.trim import TrimError

DECK = bench.ROOT / "bench/tail.sp"
TARGET_NA = 25.0
LEVELS = ["tail_vaz_na", "tail_low_na"]


def main():
    try:
        code, pad_na, found = bench.run_deck(DECK)
        missing = [name for name in LEVELS if name not in found]
        if missing:
            raise MeasureError(f"the tail deck gave no {', '.join(missing)}")

        # report the FD level whose tail lies farthest from the target
        found["tail_na"] = farthest([found[name] for name in LEVELS], TARGET_NA)
    except (bench.BenchError, TrimError, MeasureError) as failure:
        bench.log(f"failed: {failure}")
        return 1
    bench.report(code, pad_na, found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
